# CI budget

CI must finish within 60 minutes on a machine with 2 cores, with 15 minutes kept in reserve. Each stage below was timed in a fresh clone of main with an empty HOME, one `make` target at a time, pinned to two cores with `taskset -c 0,1` on a machine where `nproc` gives 8. The whole `.ci/run`, unpinned on the same machine, took 122 s.

| stage | budget | command | runs | measured |
|---|---|---|---|---|
| venvs and packages | 4 min | `make build/venv/.done build/venv-hdl21/.done` | 2 venvs | 15.2 s + 46.6 s |
| netlists, layouts, LEF | 2 min | `make gds schematics lef` | 4 cells and 3 arrays drawn, 4 schematics, 4 LEFs | 1.9 s + 6.3 s + 2.5 s |
| extraction of every cell | 2 min | `signoff extract signoff/mcml.toml` | 7 layouts | 4.1 s |
| characterisation, 2 corners | 8 min | not built yet | 0 | none |
| routed block | 4 min | not built yet | 0 | none |
| pytest with the loop smoke run | 5 min | `make pytest` | 60 tests, no loop yet | 0.8 s |
| signoff run | 20 min | `make signoff` | 7 layouts through DRC, LVS and extraction, 1 abutment array, 77 logic items at 2 corners | 128.6 s |

Inside the sign-off run, logic took 127 s, abutment 68 s and DRC 23 s, partly side by side. Logic is the largest share, and it grows with every corner and every cell that has inputs, so it is the first row to watch when corners are added.

The stick compiler draws mcml_buf_x1 in well under a second. The kit's DRC deck, run alone on that cell with `run_drc.py --mp=4`, took 53 s, which is why CI leaves DRC to the sign-off run and runs it only once.
