# Tail-stage figures at the eight DC corners. kept_9u51 is the 0.30/0.65 um tail at 9.51 uA as
# tests/test_search.py measures it on benches/search/tail_stage.sp; the others change one figure of it.
[kept_9u51.tt]
tail_ratio = 1.011181
tail_headroom = 0.3781279
cmrr = 83.04767
[kept_9u51.ss]
tail_ratio = 0.9695056
tail_headroom = 0.1805115
cmrr = 54.86675
[kept_9u51.ss_cold]
tail_ratio = 0.9573871
tail_headroom = 0.2405258
cmrr = 74.71015
[kept_9u51.ff]
tail_ratio = 1.056324
tail_headroom = 0.5526492
cmrr = 102.5734
[kept_9u51.sf]
tail_ratio = 0.9812263
tail_headroom = 0.2046071
cmrr = 58.33607
[kept_9u51.sf_cold]
tail_ratio = 0.9698744
tail_headroom = 0.264097
cmrr = 76.01982
[kept_9u51.fs]
tail_ratio = 1.004911
tail_headroom = 0.2504668
cmrr = 64.36529
[kept_9u51.fs_cold]
tail_ratio = 0.996325
tail_headroom = 0.3119071
cmrr = 79.15969

[changes]
out_of_saturation = { corner = "ss_cold", figure = "tail_headroom", value = -0.001 }
cmrr_under = { corner = "sf", figure = "cmrr", value = 19.99 }
cmrr_at = { corner = "sf", figure = "cmrr", value = 20.0 }
copy_under = { corner = "tt", figure = "tail_ratio", value = 0.9899 }
copy_at = { corner = "tt", figure = "tail_ratio", value = 0.99 }
