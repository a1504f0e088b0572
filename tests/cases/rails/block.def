# Routed block written by flow/block/run.sh (flow/block/block.tcl) with Metal4 straps 36 um apart, kept as a test case of best_tail/rails.py
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN mcml_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 153600 30240 ) ;
ROW ROW_0 McmlSite 4800 5040 N DO 300 BY 1 STEP 480 0 ;
ROW ROW_1 McmlSite 4800 10080 FS DO 300 BY 1 STEP 480 0 ;
ROW ROW_2 McmlSite 4800 15120 N DO 300 BY 1 STEP 480 0 ;
ROW ROW_3 McmlSite 4800 20160 FS DO 300 BY 1 STEP 480 0 ;
TRACKS X 240 DO 320 STEP 480 LAYER Metal1 ;
TRACKS Y 420 DO 71 STEP 420 LAYER Metal1 ;
TRACKS X 240 DO 320 STEP 480 LAYER Metal2 ;
TRACKS Y 420 DO 71 STEP 420 LAYER Metal2 ;
TRACKS X 240 DO 320 STEP 480 LAYER Metal3 ;
TRACKS Y 420 DO 71 STEP 420 LAYER Metal3 ;
TRACKS X 240 DO 320 STEP 480 LAYER Metal4 ;
TRACKS Y 420 DO 71 STEP 420 LAYER Metal4 ;
TRACKS X 240 DO 320 STEP 480 LAYER Metal5 ;
TRACKS Y 420 DO 71 STEP 420 LAYER Metal5 ;
GCELLGRID X 0 DO 21 STEP 7200 ;
GCELLGRID Y 0 DO 4 STEP 7200 ;
VIAS 3 ;
    - via1_2_1200_440_1_3_410_410 + VIARULE via1Array + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  + CUTSPACING 220 220  + ENCLOSURE 50 125 5 50  + ROWCOL 1 3  ;
    - via2_3_1200_440_1_3_410_410 + VIARULE via2Array + CUTSIZE 190 190  + LAYERS Metal2 Via2 Metal3  + CUTSPACING 220 220  + ENCLOSURE 5 50 50 5  + ROWCOL 1 3  ;
    - via3_4_1200_440_1_3_410_410 + VIARULE via3Array + CUTSIZE 190 190  + LAYERS Metal3 Via3 Metal4  + CUTSPACING 220 220  + ENCLOSURE 50 5 95 50  + ROWCOL 1 3  ;
END VIAS
COMPONENTS 240 ;
    - FILLER_0_0 mcml_fill_4 + SOURCE DIST + PLACED ( 4800 5040 ) N ;
    - FILLER_0_100 mcml_fill_4 + SOURCE DIST + PLACED ( 52800 5040 ) N ;
    - FILLER_0_104 mcml_fill_4 + SOURCE DIST + PLACED ( 54720 5040 ) N ;
    - FILLER_0_108 mcml_fill_4 + SOURCE DIST + PLACED ( 56640 5040 ) N ;
    - FILLER_0_112 mcml_fill_4 + SOURCE DIST + PLACED ( 58560 5040 ) N ;
    - FILLER_0_116 mcml_fill_4 + SOURCE DIST + PLACED ( 60480 5040 ) N ;
    - FILLER_0_12 mcml_fill_4 + SOURCE DIST + PLACED ( 10560 5040 ) N ;
    - FILLER_0_120 mcml_fill_4 + SOURCE DIST + PLACED ( 62400 5040 ) N ;
    - FILLER_0_124 mcml_fill_4 + SOURCE DIST + PLACED ( 64320 5040 ) N ;
    - FILLER_0_128 mcml_fill_4 + SOURCE DIST + PLACED ( 66240 5040 ) N ;
    - FILLER_0_132 mcml_fill_4 + SOURCE DIST + PLACED ( 68160 5040 ) N ;
    - FILLER_0_136 mcml_fill_4 + SOURCE DIST + PLACED ( 70080 5040 ) N ;
    - FILLER_0_140 mcml_fill_4 + SOURCE DIST + PLACED ( 72000 5040 ) N ;
    - FILLER_0_155 mcml_fill_4 + SOURCE DIST + PLACED ( 79200 5040 ) N ;
    - FILLER_0_159 mcml_fill_4 + SOURCE DIST + PLACED ( 81120 5040 ) N ;
    - FILLER_0_16 mcml_fill_4 + SOURCE DIST + PLACED ( 12480 5040 ) N ;
    - FILLER_0_163 mcml_fill_4 + SOURCE DIST + PLACED ( 83040 5040 ) N ;
    - FILLER_0_167 mcml_fill_4 + SOURCE DIST + PLACED ( 84960 5040 ) N ;
    - FILLER_0_171 mcml_fill_4 + SOURCE DIST + PLACED ( 86880 5040 ) N ;
    - FILLER_0_175 mcml_fill_4 + SOURCE DIST + PLACED ( 88800 5040 ) N ;
    - FILLER_0_179 mcml_fill_4 + SOURCE DIST + PLACED ( 90720 5040 ) N ;
    - FILLER_0_183 mcml_fill_4 + SOURCE DIST + PLACED ( 92640 5040 ) N ;
    - FILLER_0_187 mcml_fill_4 + SOURCE DIST + PLACED ( 94560 5040 ) N ;
    - FILLER_0_191 mcml_fill_4 + SOURCE DIST + PLACED ( 96480 5040 ) N ;
    - FILLER_0_195 mcml_fill_4 + SOURCE DIST + PLACED ( 98400 5040 ) N ;
    - FILLER_0_199 mcml_fill_4 + SOURCE DIST + PLACED ( 100320 5040 ) N ;
    - FILLER_0_20 mcml_fill_4 + SOURCE DIST + PLACED ( 14400 5040 ) N ;
    - FILLER_0_203 mcml_fill_4 + SOURCE DIST + PLACED ( 102240 5040 ) N ;
    - FILLER_0_207 mcml_fill_4 + SOURCE DIST + PLACED ( 104160 5040 ) N ;
    - FILLER_0_211 mcml_fill_4 + SOURCE DIST + PLACED ( 106080 5040 ) N ;
    - FILLER_0_215 mcml_fill_4 + SOURCE DIST + PLACED ( 108000 5040 ) N ;
    - FILLER_0_219 mcml_fill_4 + SOURCE DIST + PLACED ( 109920 5040 ) N ;
    - FILLER_0_223 mcml_fill_4 + SOURCE DIST + PLACED ( 111840 5040 ) N ;
    - FILLER_0_227 mcml_fill_4 + SOURCE DIST + PLACED ( 113760 5040 ) N ;
    - FILLER_0_231 mcml_fill_4 + SOURCE DIST + PLACED ( 115680 5040 ) N ;
    - FILLER_0_235 mcml_fill_4 + SOURCE DIST + PLACED ( 117600 5040 ) N ;
    - FILLER_0_239 mcml_fill_4 + SOURCE DIST + PLACED ( 119520 5040 ) N ;
    - FILLER_0_24 mcml_fill_4 + SOURCE DIST + PLACED ( 16320 5040 ) N ;
    - FILLER_0_243 mcml_fill_4 + SOURCE DIST + PLACED ( 121440 5040 ) N ;
    - FILLER_0_247 mcml_fill_4 + SOURCE DIST + PLACED ( 123360 5040 ) N ;
    - FILLER_0_251 mcml_fill_4 + SOURCE DIST + PLACED ( 125280 5040 ) N ;
    - FILLER_0_255 mcml_fill_4 + SOURCE DIST + PLACED ( 127200 5040 ) N ;
    - FILLER_0_259 mcml_fill_4 + SOURCE DIST + PLACED ( 129120 5040 ) N ;
    - FILLER_0_263 mcml_fill_4 + SOURCE DIST + PLACED ( 131040 5040 ) N ;
    - FILLER_0_267 mcml_fill_4 + SOURCE DIST + PLACED ( 132960 5040 ) N ;
    - FILLER_0_271 mcml_fill_4 + SOURCE DIST + PLACED ( 134880 5040 ) N ;
    - FILLER_0_275 mcml_fill_4 + SOURCE DIST + PLACED ( 136800 5040 ) N ;
    - FILLER_0_279 mcml_fill_4 + SOURCE DIST + PLACED ( 138720 5040 ) N ;
    - FILLER_0_28 mcml_fill_4 + SOURCE DIST + PLACED ( 18240 5040 ) N ;
    - FILLER_0_283 mcml_fill_4 + SOURCE DIST + PLACED ( 140640 5040 ) N ;
    - FILLER_0_287 mcml_fill_4 + SOURCE DIST + PLACED ( 142560 5040 ) N ;
    - FILLER_0_291 mcml_fill_4 + SOURCE DIST + PLACED ( 144480 5040 ) N ;
    - FILLER_0_295 mcml_fill_4 + SOURCE DIST + PLACED ( 146400 5040 ) N ;
    - FILLER_0_299 mcml_fill_1 + SOURCE DIST + PLACED ( 148320 5040 ) N ;
    - FILLER_0_32 mcml_fill_4 + SOURCE DIST + PLACED ( 20160 5040 ) N ;
    - FILLER_0_36 mcml_fill_4 + SOURCE DIST + PLACED ( 22080 5040 ) N ;
    - FILLER_0_4 mcml_fill_4 + SOURCE DIST + PLACED ( 6720 5040 ) N ;
    - FILLER_0_40 mcml_fill_4 + SOURCE DIST + PLACED ( 24000 5040 ) N ;
    - FILLER_0_44 mcml_fill_4 + SOURCE DIST + PLACED ( 25920 5040 ) N ;
    - FILLER_0_48 mcml_fill_4 + SOURCE DIST + PLACED ( 27840 5040 ) N ;
    - FILLER_0_52 mcml_fill_4 + SOURCE DIST + PLACED ( 29760 5040 ) N ;
    - FILLER_0_56 mcml_fill_4 + SOURCE DIST + PLACED ( 31680 5040 ) N ;
    - FILLER_0_60 mcml_fill_4 + SOURCE DIST + PLACED ( 33600 5040 ) N ;
    - FILLER_0_64 mcml_fill_4 + SOURCE DIST + PLACED ( 35520 5040 ) N ;
    - FILLER_0_68 mcml_fill_4 + SOURCE DIST + PLACED ( 37440 5040 ) N ;
    - FILLER_0_72 mcml_fill_4 + SOURCE DIST + PLACED ( 39360 5040 ) N ;
    - FILLER_0_76 mcml_fill_4 + SOURCE DIST + PLACED ( 41280 5040 ) N ;
    - FILLER_0_8 mcml_fill_4 + SOURCE DIST + PLACED ( 8640 5040 ) N ;
    - FILLER_0_80 mcml_fill_4 + SOURCE DIST + PLACED ( 43200 5040 ) N ;
    - FILLER_0_84 mcml_fill_4 + SOURCE DIST + PLACED ( 45120 5040 ) N ;
    - FILLER_0_88 mcml_fill_4 + SOURCE DIST + PLACED ( 47040 5040 ) N ;
    - FILLER_0_92 mcml_fill_4 + SOURCE DIST + PLACED ( 48960 5040 ) N ;
    - FILLER_0_96 mcml_fill_4 + SOURCE DIST + PLACED ( 50880 5040 ) N ;
    - FILLER_1_0 mcml_fill_4 + SOURCE DIST + PLACED ( 4800 10080 ) FS ;
    - FILLER_1_12 mcml_fill_4 + SOURCE DIST + PLACED ( 10560 10080 ) FS ;
    - FILLER_1_16 mcml_fill_4 + SOURCE DIST + PLACED ( 12480 10080 ) FS ;
    - FILLER_1_20 mcml_fill_4 + SOURCE DIST + PLACED ( 14400 10080 ) FS ;
    - FILLER_1_24 mcml_fill_4 + SOURCE DIST + PLACED ( 16320 10080 ) FS ;
    - FILLER_1_256 mcml_fill_4 + SOURCE DIST + PLACED ( 127680 10080 ) FS ;
    - FILLER_1_260 mcml_fill_4 + SOURCE DIST + PLACED ( 129600 10080 ) FS ;
    - FILLER_1_264 mcml_fill_4 + SOURCE DIST + PLACED ( 131520 10080 ) FS ;
    - FILLER_1_268 mcml_fill_4 + SOURCE DIST + PLACED ( 133440 10080 ) FS ;
    - FILLER_1_272 mcml_fill_4 + SOURCE DIST + PLACED ( 135360 10080 ) FS ;
    - FILLER_1_276 mcml_fill_4 + SOURCE DIST + PLACED ( 137280 10080 ) FS ;
    - FILLER_1_28 mcml_fill_4 + SOURCE DIST + PLACED ( 18240 10080 ) FS ;
    - FILLER_1_280 mcml_fill_4 + SOURCE DIST + PLACED ( 139200 10080 ) FS ;
    - FILLER_1_284 mcml_fill_4 + SOURCE DIST + PLACED ( 141120 10080 ) FS ;
    - FILLER_1_288 mcml_fill_4 + SOURCE DIST + PLACED ( 143040 10080 ) FS ;
    - FILLER_1_292 mcml_fill_4 + SOURCE DIST + PLACED ( 144960 10080 ) FS ;
    - FILLER_1_296 mcml_fill_4 + SOURCE DIST + PLACED ( 146880 10080 ) FS ;
    - FILLER_1_32 mcml_fill_4 + SOURCE DIST + PLACED ( 20160 10080 ) FS ;
    - FILLER_1_36 mcml_fill_4 + SOURCE DIST + PLACED ( 22080 10080 ) FS ;
    - FILLER_1_4 mcml_fill_4 + SOURCE DIST + PLACED ( 6720 10080 ) FS ;
    - FILLER_1_40 mcml_fill_2 + SOURCE DIST + PLACED ( 24000 10080 ) FS ;
    - FILLER_1_42 mcml_fill_1 + SOURCE DIST + PLACED ( 24960 10080 ) FS ;
    - FILLER_1_8 mcml_fill_4 + SOURCE DIST + PLACED ( 8640 10080 ) FS ;
    - FILLER_2_0 mcml_fill_4 + SOURCE DIST + PLACED ( 4800 15120 ) N ;
    - FILLER_2_100 mcml_fill_4 + SOURCE DIST + PLACED ( 52800 15120 ) N ;
    - FILLER_2_104 mcml_fill_4 + SOURCE DIST + PLACED ( 54720 15120 ) N ;
    - FILLER_2_108 mcml_fill_4 + SOURCE DIST + PLACED ( 56640 15120 ) N ;
    - FILLER_2_112 mcml_fill_4 + SOURCE DIST + PLACED ( 58560 15120 ) N ;
    - FILLER_2_116 mcml_fill_4 + SOURCE DIST + PLACED ( 60480 15120 ) N ;
    - FILLER_2_12 mcml_fill_4 + SOURCE DIST + PLACED ( 10560 15120 ) N ;
    - FILLER_2_120 mcml_fill_4 + SOURCE DIST + PLACED ( 62400 15120 ) N ;
    - FILLER_2_124 mcml_fill_4 + SOURCE DIST + PLACED ( 64320 15120 ) N ;
    - FILLER_2_128 mcml_fill_1 + SOURCE DIST + PLACED ( 66240 15120 ) N ;
    - FILLER_2_16 mcml_fill_4 + SOURCE DIST + PLACED ( 12480 15120 ) N ;
    - FILLER_2_173 mcml_fill_4 + SOURCE DIST + PLACED ( 87840 15120 ) N ;
    - FILLER_2_177 mcml_fill_4 + SOURCE DIST + PLACED ( 89760 15120 ) N ;
    - FILLER_2_181 mcml_fill_4 + SOURCE DIST + PLACED ( 91680 15120 ) N ;
    - FILLER_2_185 mcml_fill_4 + SOURCE DIST + PLACED ( 93600 15120 ) N ;
    - FILLER_2_189 mcml_fill_4 + SOURCE DIST + PLACED ( 95520 15120 ) N ;
    - FILLER_2_193 mcml_fill_4 + SOURCE DIST + PLACED ( 97440 15120 ) N ;
    - FILLER_2_197 mcml_fill_4 + SOURCE DIST + PLACED ( 99360 15120 ) N ;
    - FILLER_2_20 mcml_fill_4 + SOURCE DIST + PLACED ( 14400 15120 ) N ;
    - FILLER_2_201 mcml_fill_4 + SOURCE DIST + PLACED ( 101280 15120 ) N ;
    - FILLER_2_205 mcml_fill_4 + SOURCE DIST + PLACED ( 103200 15120 ) N ;
    - FILLER_2_209 mcml_fill_4 + SOURCE DIST + PLACED ( 105120 15120 ) N ;
    - FILLER_2_213 mcml_fill_4 + SOURCE DIST + PLACED ( 107040 15120 ) N ;
    - FILLER_2_217 mcml_fill_4 + SOURCE DIST + PLACED ( 108960 15120 ) N ;
    - FILLER_2_221 mcml_fill_4 + SOURCE DIST + PLACED ( 110880 15120 ) N ;
    - FILLER_2_225 mcml_fill_4 + SOURCE DIST + PLACED ( 112800 15120 ) N ;
    - FILLER_2_229 mcml_fill_4 + SOURCE DIST + PLACED ( 114720 15120 ) N ;
    - FILLER_2_233 mcml_fill_4 + SOURCE DIST + PLACED ( 116640 15120 ) N ;
    - FILLER_2_237 mcml_fill_4 + SOURCE DIST + PLACED ( 118560 15120 ) N ;
    - FILLER_2_24 mcml_fill_4 + SOURCE DIST + PLACED ( 16320 15120 ) N ;
    - FILLER_2_241 mcml_fill_4 + SOURCE DIST + PLACED ( 120480 15120 ) N ;
    - FILLER_2_245 mcml_fill_4 + SOURCE DIST + PLACED ( 122400 15120 ) N ;
    - FILLER_2_249 mcml_fill_4 + SOURCE DIST + PLACED ( 124320 15120 ) N ;
    - FILLER_2_253 mcml_fill_4 + SOURCE DIST + PLACED ( 126240 15120 ) N ;
    - FILLER_2_257 mcml_fill_4 + SOURCE DIST + PLACED ( 128160 15120 ) N ;
    - FILLER_2_261 mcml_fill_4 + SOURCE DIST + PLACED ( 130080 15120 ) N ;
    - FILLER_2_265 mcml_fill_4 + SOURCE DIST + PLACED ( 132000 15120 ) N ;
    - FILLER_2_269 mcml_fill_4 + SOURCE DIST + PLACED ( 133920 15120 ) N ;
    - FILLER_2_273 mcml_fill_4 + SOURCE DIST + PLACED ( 135840 15120 ) N ;
    - FILLER_2_277 mcml_fill_4 + SOURCE DIST + PLACED ( 137760 15120 ) N ;
    - FILLER_2_28 mcml_fill_4 + SOURCE DIST + PLACED ( 18240 15120 ) N ;
    - FILLER_2_281 mcml_fill_4 + SOURCE DIST + PLACED ( 139680 15120 ) N ;
    - FILLER_2_285 mcml_fill_4 + SOURCE DIST + PLACED ( 141600 15120 ) N ;
    - FILLER_2_289 mcml_fill_4 + SOURCE DIST + PLACED ( 143520 15120 ) N ;
    - FILLER_2_293 mcml_fill_4 + SOURCE DIST + PLACED ( 145440 15120 ) N ;
    - FILLER_2_297 mcml_fill_2 + SOURCE DIST + PLACED ( 147360 15120 ) N ;
    - FILLER_2_299 mcml_fill_1 + SOURCE DIST + PLACED ( 148320 15120 ) N ;
    - FILLER_2_32 mcml_fill_4 + SOURCE DIST + PLACED ( 20160 15120 ) N ;
    - FILLER_2_36 mcml_fill_4 + SOURCE DIST + PLACED ( 22080 15120 ) N ;
    - FILLER_2_4 mcml_fill_4 + SOURCE DIST + PLACED ( 6720 15120 ) N ;
    - FILLER_2_40 mcml_fill_4 + SOURCE DIST + PLACED ( 24000 15120 ) N ;
    - FILLER_2_44 mcml_fill_4 + SOURCE DIST + PLACED ( 25920 15120 ) N ;
    - FILLER_2_48 mcml_fill_4 + SOURCE DIST + PLACED ( 27840 15120 ) N ;
    - FILLER_2_52 mcml_fill_4 + SOURCE DIST + PLACED ( 29760 15120 ) N ;
    - FILLER_2_56 mcml_fill_4 + SOURCE DIST + PLACED ( 31680 15120 ) N ;
    - FILLER_2_60 mcml_fill_4 + SOURCE DIST + PLACED ( 33600 15120 ) N ;
    - FILLER_2_64 mcml_fill_4 + SOURCE DIST + PLACED ( 35520 15120 ) N ;
    - FILLER_2_68 mcml_fill_4 + SOURCE DIST + PLACED ( 37440 15120 ) N ;
    - FILLER_2_72 mcml_fill_4 + SOURCE DIST + PLACED ( 39360 15120 ) N ;
    - FILLER_2_76 mcml_fill_4 + SOURCE DIST + PLACED ( 41280 15120 ) N ;
    - FILLER_2_8 mcml_fill_4 + SOURCE DIST + PLACED ( 8640 15120 ) N ;
    - FILLER_2_80 mcml_fill_4 + SOURCE DIST + PLACED ( 43200 15120 ) N ;
    - FILLER_2_84 mcml_fill_4 + SOURCE DIST + PLACED ( 45120 15120 ) N ;
    - FILLER_2_88 mcml_fill_4 + SOURCE DIST + PLACED ( 47040 15120 ) N ;
    - FILLER_2_92 mcml_fill_4 + SOURCE DIST + PLACED ( 48960 15120 ) N ;
    - FILLER_2_96 mcml_fill_4 + SOURCE DIST + PLACED ( 50880 15120 ) N ;
    - FILLER_3_0 mcml_fill_4 + SOURCE DIST + PLACED ( 4800 20160 ) FS ;
    - FILLER_3_100 mcml_fill_4 + SOURCE DIST + PLACED ( 52800 20160 ) FS ;
    - FILLER_3_104 mcml_fill_4 + SOURCE DIST + PLACED ( 54720 20160 ) FS ;
    - FILLER_3_108 mcml_fill_4 + SOURCE DIST + PLACED ( 56640 20160 ) FS ;
    - FILLER_3_112 mcml_fill_4 + SOURCE DIST + PLACED ( 58560 20160 ) FS ;
    - FILLER_3_116 mcml_fill_4 + SOURCE DIST + PLACED ( 60480 20160 ) FS ;
    - FILLER_3_12 mcml_fill_4 + SOURCE DIST + PLACED ( 10560 20160 ) FS ;
    - FILLER_3_120 mcml_fill_4 + SOURCE DIST + PLACED ( 62400 20160 ) FS ;
    - FILLER_3_124 mcml_fill_4 + SOURCE DIST + PLACED ( 64320 20160 ) FS ;
    - FILLER_3_128 mcml_fill_4 + SOURCE DIST + PLACED ( 66240 20160 ) FS ;
    - FILLER_3_154 mcml_fill_4 + SOURCE DIST + PLACED ( 78720 20160 ) FS ;
    - FILLER_3_158 mcml_fill_4 + SOURCE DIST + PLACED ( 80640 20160 ) FS ;
    - FILLER_3_16 mcml_fill_4 + SOURCE DIST + PLACED ( 12480 20160 ) FS ;
    - FILLER_3_162 mcml_fill_4 + SOURCE DIST + PLACED ( 82560 20160 ) FS ;
    - FILLER_3_166 mcml_fill_4 + SOURCE DIST + PLACED ( 84480 20160 ) FS ;
    - FILLER_3_170 mcml_fill_4 + SOURCE DIST + PLACED ( 86400 20160 ) FS ;
    - FILLER_3_174 mcml_fill_4 + SOURCE DIST + PLACED ( 88320 20160 ) FS ;
    - FILLER_3_178 mcml_fill_4 + SOURCE DIST + PLACED ( 90240 20160 ) FS ;
    - FILLER_3_182 mcml_fill_4 + SOURCE DIST + PLACED ( 92160 20160 ) FS ;
    - FILLER_3_186 mcml_fill_4 + SOURCE DIST + PLACED ( 94080 20160 ) FS ;
    - FILLER_3_190 mcml_fill_4 + SOURCE DIST + PLACED ( 96000 20160 ) FS ;
    - FILLER_3_194 mcml_fill_4 + SOURCE DIST + PLACED ( 97920 20160 ) FS ;
    - FILLER_3_198 mcml_fill_4 + SOURCE DIST + PLACED ( 99840 20160 ) FS ;
    - FILLER_3_20 mcml_fill_4 + SOURCE DIST + PLACED ( 14400 20160 ) FS ;
    - FILLER_3_202 mcml_fill_4 + SOURCE DIST + PLACED ( 101760 20160 ) FS ;
    - FILLER_3_206 mcml_fill_4 + SOURCE DIST + PLACED ( 103680 20160 ) FS ;
    - FILLER_3_210 mcml_fill_4 + SOURCE DIST + PLACED ( 105600 20160 ) FS ;
    - FILLER_3_214 mcml_fill_4 + SOURCE DIST + PLACED ( 107520 20160 ) FS ;
    - FILLER_3_218 mcml_fill_4 + SOURCE DIST + PLACED ( 109440 20160 ) FS ;
    - FILLER_3_222 mcml_fill_4 + SOURCE DIST + PLACED ( 111360 20160 ) FS ;
    - FILLER_3_226 mcml_fill_4 + SOURCE DIST + PLACED ( 113280 20160 ) FS ;
    - FILLER_3_230 mcml_fill_4 + SOURCE DIST + PLACED ( 115200 20160 ) FS ;
    - FILLER_3_234 mcml_fill_4 + SOURCE DIST + PLACED ( 117120 20160 ) FS ;
    - FILLER_3_238 mcml_fill_4 + SOURCE DIST + PLACED ( 119040 20160 ) FS ;
    - FILLER_3_24 mcml_fill_4 + SOURCE DIST + PLACED ( 16320 20160 ) FS ;
    - FILLER_3_242 mcml_fill_4 + SOURCE DIST + PLACED ( 120960 20160 ) FS ;
    - FILLER_3_246 mcml_fill_4 + SOURCE DIST + PLACED ( 122880 20160 ) FS ;
    - FILLER_3_250 mcml_fill_4 + SOURCE DIST + PLACED ( 124800 20160 ) FS ;
    - FILLER_3_254 mcml_fill_4 + SOURCE DIST + PLACED ( 126720 20160 ) FS ;
    - FILLER_3_258 mcml_fill_4 + SOURCE DIST + PLACED ( 128640 20160 ) FS ;
    - FILLER_3_262 mcml_fill_4 + SOURCE DIST + PLACED ( 130560 20160 ) FS ;
    - FILLER_3_266 mcml_fill_4 + SOURCE DIST + PLACED ( 132480 20160 ) FS ;
    - FILLER_3_270 mcml_fill_4 + SOURCE DIST + PLACED ( 134400 20160 ) FS ;
    - FILLER_3_274 mcml_fill_4 + SOURCE DIST + PLACED ( 136320 20160 ) FS ;
    - FILLER_3_278 mcml_fill_4 + SOURCE DIST + PLACED ( 138240 20160 ) FS ;
    - FILLER_3_28 mcml_fill_4 + SOURCE DIST + PLACED ( 18240 20160 ) FS ;
    - FILLER_3_282 mcml_fill_4 + SOURCE DIST + PLACED ( 140160 20160 ) FS ;
    - FILLER_3_286 mcml_fill_4 + SOURCE DIST + PLACED ( 142080 20160 ) FS ;
    - FILLER_3_290 mcml_fill_4 + SOURCE DIST + PLACED ( 144000 20160 ) FS ;
    - FILLER_3_294 mcml_fill_4 + SOURCE DIST + PLACED ( 145920 20160 ) FS ;
    - FILLER_3_298 mcml_fill_2 + SOURCE DIST + PLACED ( 147840 20160 ) FS ;
    - FILLER_3_32 mcml_fill_4 + SOURCE DIST + PLACED ( 20160 20160 ) FS ;
    - FILLER_3_36 mcml_fill_4 + SOURCE DIST + PLACED ( 22080 20160 ) FS ;
    - FILLER_3_4 mcml_fill_4 + SOURCE DIST + PLACED ( 6720 20160 ) FS ;
    - FILLER_3_40 mcml_fill_4 + SOURCE DIST + PLACED ( 24000 20160 ) FS ;
    - FILLER_3_44 mcml_fill_4 + SOURCE DIST + PLACED ( 25920 20160 ) FS ;
    - FILLER_3_48 mcml_fill_4 + SOURCE DIST + PLACED ( 27840 20160 ) FS ;
    - FILLER_3_52 mcml_fill_4 + SOURCE DIST + PLACED ( 29760 20160 ) FS ;
    - FILLER_3_56 mcml_fill_4 + SOURCE DIST + PLACED ( 31680 20160 ) FS ;
    - FILLER_3_60 mcml_fill_4 + SOURCE DIST + PLACED ( 33600 20160 ) FS ;
    - FILLER_3_64 mcml_fill_4 + SOURCE DIST + PLACED ( 35520 20160 ) FS ;
    - FILLER_3_68 mcml_fill_4 + SOURCE DIST + PLACED ( 37440 20160 ) FS ;
    - FILLER_3_72 mcml_fill_4 + SOURCE DIST + PLACED ( 39360 20160 ) FS ;
    - FILLER_3_76 mcml_fill_4 + SOURCE DIST + PLACED ( 41280 20160 ) FS ;
    - FILLER_3_8 mcml_fill_4 + SOURCE DIST + PLACED ( 8640 20160 ) FS ;
    - FILLER_3_80 mcml_fill_4 + SOURCE DIST + PLACED ( 43200 20160 ) FS ;
    - FILLER_3_84 mcml_fill_4 + SOURCE DIST + PLACED ( 45120 20160 ) FS ;
    - FILLER_3_88 mcml_fill_4 + SOURCE DIST + PLACED ( 47040 20160 ) FS ;
    - FILLER_3_92 mcml_fill_4 + SOURCE DIST + PLACED ( 48960 20160 ) FS ;
    - FILLER_3_96 mcml_fill_4 + SOURCE DIST + PLACED ( 50880 20160 ) FS ;
    - u_bias mcml_bias + FIXED ( 25440 10080 ) FS ;
    - u_chain0 mcml_buf_x1 + PLACED ( 68160 20160 ) FS ;
    - u_chain1 mcml_buf_x1 + PLACED ( 73920 5040 ) N ;
    - u_chain2 mcml_buf_x1 + PLACED ( 82560 15120 ) N ;
    - u_load0 mcml_buf_x1 + PLACED ( 73440 20160 ) FS ;
    - u_load1 mcml_buf_x1 + PLACED ( 66720 15120 ) N ;
    - u_load2 mcml_buf_x1 + PLACED ( 77280 15120 ) N ;
    - u_load3 mcml_buf_x1 + PLACED ( 72000 15120 ) N ;
END COMPONENTS
PINS 11 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 65040 29880 ) N ;
    - A_N + NET A_N + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 67440 29880 ) N ;
    - IREF + NET IREF + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -360 -100 ) ( 360 100 )
        + PLACED ( 360 10920 ) N ;
    - Y[0] + NET Y[0] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 69840 29880 ) N ;
    - Y[1] + NET Y[1] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 74640 29880 ) N ;
    - Y[2] + NET Y[2] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 81840 29880 ) N ;
    - Y[3] + NET Y[3] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 77040 29880 ) N ;
    - Y_N[0] + NET Y_N[0] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 79440 29880 ) N ;
    - Y_N[1] + NET Y_N[1] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 72240 29880 ) N ;
    - Y_N[2] + NET Y_N[2] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 84240 29880 ) N ;
    - Y_N[3] + NET Y_N[3] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 86640 29880 ) N ;
END PINS
SPECIALNETS 4 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED Metal4 1200 + SHAPE STRIPE ( 139800 9860 ) ( 139800 20380 )
      NEW Metal4 1200 + SHAPE STRIPE ( 103800 9860 ) ( 103800 20380 )
      NEW Metal4 1200 + SHAPE STRIPE ( 67800 9860 ) ( 67800 20380 )
      NEW Metal4 1200 + SHAPE STRIPE ( 31800 9860 ) ( 31800 20380 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 4800 20160 ) ( 148800 20160 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 4800 10080 ) ( 148800 10080 )
      NEW Metal3 0 + SHAPE STRIPE ( 139800 20160 ) via3_4_1200_440_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 139800 20160 ) via2_3_1200_440_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 139800 20160 ) via1_2_1200_440_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 139800 10080 ) via3_4_1200_440_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 139800 10080 ) via2_3_1200_440_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 139800 10080 ) via1_2_1200_440_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 103800 20160 ) via3_4_1200_440_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 103800 20160 ) via2_3_1200_440_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 103800 20160 ) via1_2_1200_440_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 103800 10080 ) via3_4_1200_440_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 103800 10080 ) via2_3_1200_440_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 103800 10080 ) via1_2_1200_440_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 67800 20160 ) via3_4_1200_440_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 67800 20160 ) via2_3_1200_440_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 67800 20160 ) via1_2_1200_440_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 67800 10080 ) via3_4_1200_440_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 67800 10080 ) via2_3_1200_440_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 67800 10080 ) via1_2_1200_440_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 31800 20160 ) via3_4_1200_440_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 31800 20160 ) via2_3_1200_440_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 31800 20160 ) via1_2_1200_440_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 31800 10080 ) via3_4_1200_440_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 31800 10080 ) via2_3_1200_440_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 31800 10080 ) via1_2_1200_440_1_3_410_410 ;
    - VRFN ( * VRFN ) + USE SIGNAL
      + ROUTED Metal3 0 + SHAPE STRIPE ( 126480 23940 ) Via3_XX
      NEW Metal3 0 + SHAPE STRIPE ( 126480 16380 ) Via3_XX
      NEW Metal3 0 + SHAPE STRIPE ( 126480 13860 ) Via3_XX
      NEW Metal3 0 + SHAPE STRIPE ( 126480 6300 ) Via3_XX
      NEW Metal4 300 + SHAPE STRIPE ( 126480 6150 ) ( 126480 24090 )
      + ROUTED Metal3 0 + SHAPE STRIPE ( 90480 23940 ) Via3_XX
      NEW Metal3 0 + SHAPE STRIPE ( 90480 16380 ) Via3_XX
      NEW Metal3 0 + SHAPE STRIPE ( 90480 13860 ) Via3_XX
      NEW Metal3 0 + SHAPE STRIPE ( 90480 6300 ) Via3_XX
      NEW Metal4 300 + SHAPE STRIPE ( 90480 6150 ) ( 90480 24090 )
      + ROUTED Metal3 0 + SHAPE STRIPE ( 54480 23940 ) Via3_XX
      NEW Metal3 0 + SHAPE STRIPE ( 54480 16380 ) Via3_XX
      NEW Metal3 0 + SHAPE STRIPE ( 54480 13860 ) Via3_XX
      NEW Metal3 0 + SHAPE STRIPE ( 54480 6300 ) Via3_XX
      NEW Metal4 300 + SHAPE STRIPE ( 54480 6150 ) ( 54480 24090 )
      + ROUTED Metal3 0 + SHAPE STRIPE ( 18480 23940 ) Via3_XX
      NEW Metal3 0 + SHAPE STRIPE ( 18480 16380 ) Via3_XX
      NEW Metal3 0 + SHAPE STRIPE ( 18480 13860 ) Via3_XX
      NEW Metal3 0 + SHAPE STRIPE ( 18480 6300 ) Via3_XX
      NEW Metal4 300 + SHAPE STRIPE ( 18480 6150 ) ( 18480 24090 ) ;
    - VRFP ( * VRFP ) + USE SIGNAL
      + ROUTED Metal3 0 + SHAPE STRIPE ( 135120 21420 ) Via3_XX
      NEW Metal3 0 + SHAPE STRIPE ( 135120 18900 ) Via3_XX
      NEW Metal3 0 + SHAPE STRIPE ( 135120 11340 ) Via3_XX
      NEW Metal3 0 + SHAPE STRIPE ( 135120 8820 ) Via3_XX
      NEW Metal4 300 + SHAPE STRIPE ( 135120 6150 ) ( 135120 24090 )
      + ROUTED Metal3 0 + SHAPE STRIPE ( 99120 21420 ) Via3_XX
      NEW Metal3 0 + SHAPE STRIPE ( 99120 18900 ) Via3_XX
      NEW Metal3 0 + SHAPE STRIPE ( 99120 11340 ) Via3_XX
      NEW Metal3 0 + SHAPE STRIPE ( 99120 8820 ) Via3_XX
      NEW Metal4 300 + SHAPE STRIPE ( 99120 6150 ) ( 99120 24090 )
      + ROUTED Metal3 0 + SHAPE STRIPE ( 63120 21420 ) Via3_XX
      NEW Metal3 0 + SHAPE STRIPE ( 63120 18900 ) Via3_XX
      NEW Metal3 0 + SHAPE STRIPE ( 63120 11340 ) Via3_XX
      NEW Metal3 0 + SHAPE STRIPE ( 63120 8820 ) Via3_XX
      NEW Metal4 300 + SHAPE STRIPE ( 63120 6150 ) ( 63120 24090 )
      + ROUTED Metal3 0 + SHAPE STRIPE ( 27120 21420 ) Via3_XX
      NEW Metal3 0 + SHAPE STRIPE ( 27120 18900 ) Via3_XX
      NEW Metal3 0 + SHAPE STRIPE ( 27120 11340 ) Via3_XX
      NEW Metal3 0 + SHAPE STRIPE ( 27120 8820 ) Via3_XX
      NEW Metal4 300 + SHAPE STRIPE ( 27120 6150 ) ( 27120 24090 ) ;
    - VSS ( * VSS ) + USE GROUND
      + ROUTED Metal4 1200 + SHAPE STRIPE ( 121800 4820 ) ( 121800 25420 )
      NEW Metal4 1200 + SHAPE STRIPE ( 85800 4820 ) ( 85800 25420 )
      NEW Metal4 1200 + SHAPE STRIPE ( 49800 4820 ) ( 49800 25420 )
      NEW Metal4 1200 + SHAPE STRIPE ( 13800 4820 ) ( 13800 25420 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 4800 25200 ) ( 148800 25200 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 4800 15120 ) ( 148800 15120 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 4800 5040 ) ( 148800 5040 )
      NEW Metal3 0 + SHAPE STRIPE ( 121800 25200 ) via3_4_1200_440_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 121800 25200 ) via2_3_1200_440_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 121800 25200 ) via1_2_1200_440_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 121800 15120 ) via3_4_1200_440_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 121800 15120 ) via2_3_1200_440_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 121800 15120 ) via1_2_1200_440_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 121800 5040 ) via3_4_1200_440_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 121800 5040 ) via2_3_1200_440_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 121800 5040 ) via1_2_1200_440_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 85800 25200 ) via3_4_1200_440_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 85800 25200 ) via2_3_1200_440_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 85800 25200 ) via1_2_1200_440_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 85800 15120 ) via3_4_1200_440_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 85800 15120 ) via2_3_1200_440_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 85800 15120 ) via1_2_1200_440_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 85800 5040 ) via3_4_1200_440_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 85800 5040 ) via2_3_1200_440_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 85800 5040 ) via1_2_1200_440_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 49800 25200 ) via3_4_1200_440_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 49800 25200 ) via2_3_1200_440_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 49800 25200 ) via1_2_1200_440_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 49800 15120 ) via3_4_1200_440_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 49800 15120 ) via2_3_1200_440_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 49800 15120 ) via1_2_1200_440_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 49800 5040 ) via3_4_1200_440_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 49800 5040 ) via2_3_1200_440_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 49800 5040 ) via1_2_1200_440_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 13800 25200 ) via3_4_1200_440_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 13800 25200 ) via2_3_1200_440_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 13800 25200 ) via1_2_1200_440_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 13800 15120 ) via3_4_1200_440_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 13800 15120 ) via2_3_1200_440_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 13800 15120 ) via1_2_1200_440_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 13800 5040 ) via3_4_1200_440_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 13800 5040 ) via2_3_1200_440_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 13800 5040 ) via1_2_1200_440_1_3_410_410 ;
END SPECIALNETS
NETS 19 ;
    - A ( PIN A ) ( u_chain0 A ) + USE SIGNAL
      + ROUTED Metal2 ( 65040 22260 ) ( * 29820 0 )
      NEW Metal3 ( 65040 22260 ) ( 69360 * )
      NEW Metal2 ( 65040 22260 ) Via2_YX
      NEW Metal1 ( 69360 22260 ) Via1_YY
      NEW Metal2 ( 69360 22260 ) Via2_YX
      NEW Metal2 ( 69360 22260 ) RECT ( -100 -570 100 0 )  ;
    - A_N ( PIN A_N ) ( u_chain0 A_N ) + USE SIGNAL
      + ROUTED Metal2 ( 67440 27300 ) ( * 29820 0 )
      NEW Metal3 ( 67440 27300 ) ( 72240 * )
      NEW Metal2 ( 72240 22260 ) ( * 27300 )
      NEW Metal2 ( 67440 27300 ) Via2_YX
      NEW Metal2 ( 72240 27300 ) Via2_YX
      NEW Metal1 ( 72240 22260 ) Via1_YY ;
    - IREF ( PIN IREF ) ( u_bias IREF ) + USE SIGNAL
      + ROUTED Metal3 ( 720 10920 0 ) ( 1200 * )
      NEW Metal3 ( 1200 10500 ) ( * 10920 )
      NEW Metal3 ( 1200 10500 ) ( 26640 * )
      NEW Metal2 ( 26640 10500 ) ( * 10920 )
      NEW Metal2 ( 26640 10500 ) Via2_YX
      NEW Metal1 ( 26640 10920 ) Via1_XY
      NEW Metal2 ( 26640 10500 ) RECT ( -100 -155 100 0 )  ;
    - VRFN ( u_load3 VRFN ) ( u_load2 VRFN ) ( u_load1 VRFN ) ( u_load0 VRFN ) ( u_chain2 VRFN ) ( u_chain1 VRFN ) ( u_chain0 VRFN )
      ( u_bias VRFN ) + USE SIGNAL ;
    - VRFP ( u_load3 VRFP ) ( u_load2 VRFP ) ( u_load1 VRFP ) ( u_load0 VRFP ) ( u_chain2 VRFP ) ( u_chain1 VRFP ) ( u_chain0 VRFP )
      ( u_bias VRFP ) + USE SIGNAL ;
    - Y[0] ( PIN Y[0] ) ( u_load0 Y ) + USE SIGNAL
      + ROUTED Metal2 ( 69840 27720 ) ( * 29820 0 )
      NEW Metal3 ( 69840 27720 ) ( 77040 * )
      NEW Metal2 ( 77040 23100 ) ( * 27720 )
      NEW Metal2 ( 69840 27720 ) Via2_YX
      NEW Metal2 ( 77040 27720 ) Via2_YX
      NEW Metal1 ( 77040 23100 ) Via1_YY ;
    - Y[1] ( PIN Y[1] ) ( u_load1 Y ) + USE SIGNAL
      + ROUTED Metal2 ( 74640 29400 ) ( * 29820 0 )
      NEW Metal2 ( 74160 29400 ) ( 74640 * )
      NEW Metal2 ( 74160 20160 ) ( * 29400 )
      NEW Metal3 ( 70320 20160 ) ( 74160 * )
      NEW Metal2 ( 70320 19320 ) ( * 20160 )
      NEW Metal2 ( 74160 20160 ) Via2_YX
      NEW Metal2 ( 70320 20160 ) Via2_YX
      NEW Metal1 ( 70320 19320 ) Via1_XY ;
    - Y[2] ( PIN Y[2] ) ( u_load2 Y ) + USE SIGNAL
      + ROUTED Metal2 ( 81840 29400 ) ( * 29820 0 )
      NEW Metal2 ( 81360 29400 ) ( 81840 * )
      NEW Metal2 ( 81360 29400 ) ( * 29820 )
      NEW Metal2 ( 80880 29820 ) ( 81360 * )
      NEW Metal2 ( 80880 19320 ) ( * 29820 )
      NEW Metal1 ( 80880 19320 ) Via1_XY ;
    - Y[3] ( PIN Y[3] ) ( u_load3 Y ) + USE SIGNAL
      + ROUTED Metal2 ( 77040 29400 ) ( * 29820 0 )
      NEW Metal2 ( 76560 29400 ) ( 77040 * )
      NEW Metal2 ( 76560 29400 ) ( * 29820 )
      NEW Metal2 ( 75600 29820 ) ( 76560 * )
      NEW Metal2 ( 75600 19320 ) ( * 29820 )
      NEW Metal1 ( 75600 19320 ) Via1_XY ;
    - Y_N[0] ( PIN Y_N[0] ) ( u_load0 Y_N ) + USE SIGNAL
      + ROUTED Metal2 ( 79440 23100 ) ( * 29820 0 )
      NEW Metal3 ( 75120 23100 ) ( 79440 * )
      NEW Metal2 ( 79440 23100 ) Via2_YX
      NEW Metal1 ( 75120 23100 ) Via1_YY
      NEW Metal2 ( 75120 23100 ) Via2_YX
      NEW Metal2 ( 75120 23100 ) RECT ( -100 -570 100 0 )  ;
    - Y_N[1] ( PIN Y_N[1] ) ( u_load1 Y_N ) + USE SIGNAL
      + ROUTED Metal2 ( 72240 29400 ) ( * 29820 0 )
      NEW Metal2 ( 72240 29400 ) ( 72720 * )
      NEW Metal2 ( 72720 29400 ) ( * 29820 )
      NEW Metal2 ( 72720 29820 ) ( 73680 * )
      NEW Metal2 ( 73680 20580 ) ( * 29820 )
      NEW Metal3 ( 68880 20580 ) ( 73680 * )
      NEW Metal2 ( 68880 19320 ) ( * 20580 )
      NEW Metal2 ( 68400 19320 ) ( 68880 * )
      NEW Metal2 ( 73680 20580 ) Via2_YX
      NEW Metal2 ( 68880 20580 ) Via2_YX
      NEW Metal1 ( 68400 19320 ) Via1_XY ;
    - Y_N[2] ( PIN Y_N[2] ) ( u_load2 Y_N ) + USE SIGNAL
      + ROUTED Metal2 ( 84240 20580 ) ( * 29820 0 )
      NEW Metal3 ( 78960 20580 ) ( 84240 * )
      NEW Metal2 ( 78960 19320 ) ( * 20580 )
      NEW Metal2 ( 84240 20580 ) Via2_YX
      NEW Metal2 ( 78960 20580 ) Via2_YX
      NEW Metal1 ( 78960 19320 ) Via1_XY ;
    - Y_N[3] ( PIN Y_N[3] ) ( u_load3 Y_N ) + USE SIGNAL
      + ROUTED Metal2 ( 86640 19740 ) ( * 29820 0 )
      NEW Metal3 ( 73680 19740 ) ( 86640 * )
      NEW Metal2 ( 73680 19320 ) ( * 19740 )
      NEW Metal2 ( 86640 19740 ) Via2_YX
      NEW Metal2 ( 73680 19740 ) Via2_YX
      NEW Metal1 ( 73680 19320 ) Via1_XY
      NEW Metal2 ( 73680 19740 ) RECT ( -100 0 100 155 )  ;
    - stage[0] ( u_chain1 A ) ( u_chain0 Y ) + USE SIGNAL
      + ROUTED Metal2 ( 75120 7980 ) ( * 12600 )
      NEW Metal3 ( 75120 12600 ) ( * 13020 )
      NEW Metal3 ( 72240 13020 ) ( 75120 * )
      NEW Metal2 ( 72240 13020 ) ( * 19740 )
      NEW Metal2 ( 71760 19740 ) ( 72240 * )
      NEW Metal2 ( 71760 19740 ) ( * 21000 )
      NEW Metal1 ( 75120 7980 ) Via1_YY
      NEW Metal2 ( 75120 12600 ) Via2_YX
      NEW Metal2 ( 72240 13020 ) Via2_YX
      NEW Metal1 ( 71760 21000 ) Via1_XY ;
    - stage[1] ( u_chain2 A ) ( u_chain1 Y ) + USE SIGNAL
      + ROUTED Metal2 ( 77520 9240 ) ( * 9660 )
      NEW Metal4 ( 77520 9660 ) ( * 18060 )
      NEW Metal3 ( 77520 18060 ) ( 83760 * )
      NEW Metal1 ( 77520 9240 ) Via1_XY
      NEW Metal2 ( 77520 9660 ) Via2_YX
      NEW Metal3 ( 77520 9660 ) Via3_XY
      NEW Metal3 ( 77520 18060 ) Via3_XY
      NEW Metal1 ( 83760 18060 ) Via1_YY
      NEW Metal2 ( 83760 18060 ) Via2_YX
      NEW Metal2 ( 77520 9240 ) RECT ( -100 -155 100 0 ) 
      NEW Metal3 ( 77520 9660 ) RECT ( -570 -100 0 100 ) 
      NEW Metal2 ( 83760 18060 ) RECT ( -100 -570 100 0 )  ;
    - stage[2] ( u_load3 A ) ( u_load2 A ) ( u_load1 A ) ( u_load0 A ) ( u_chain2 Y ) + USE SIGNAL
      + ROUTED Metal2 ( 78480 17220 ) ( * 18060 )
      NEW Metal3 ( 78480 17220 ) ( 86160 * )
      NEW Metal2 ( 73200 17220 ) ( * 18060 )
      NEW Metal3 ( 73200 17220 ) ( 78480 * )
      NEW Metal2 ( 74640 17220 ) ( * 22260 )
      NEW Metal2 ( 67920 17220 ) ( * 18060 )
      NEW Metal3 ( 67920 17220 ) ( 73200 * )
      NEW Metal1 ( 78480 18060 ) Via1_YY
      NEW Metal2 ( 78480 17220 ) Via2_YX
      NEW Metal1 ( 86160 17220 ) Via1_YY
      NEW Metal2 ( 86160 17220 ) Via2_YX
      NEW Metal1 ( 73200 18060 ) Via1_YY
      NEW Metal2 ( 73200 17220 ) Via2_YX
      NEW Metal1 ( 74640 22260 ) Via1_YY
      NEW Metal2 ( 74640 17220 ) Via2_YX
      NEW Metal1 ( 67920 18060 ) Via1_YY
      NEW Metal2 ( 67920 17220 ) Via2_YX
      NEW Metal2 ( 86160 17220 ) RECT ( -100 -570 100 0 ) 
      NEW Metal3 ( 74640 17220 ) RECT ( -575 -100 0 100 )  ;
    - stage_n[0] ( u_chain1 A_N ) ( u_chain0 Y_N ) + USE SIGNAL
      + ROUTED Metal3 ( 71280 7980 ) ( 78000 * )
      NEW Metal2 ( 71280 7980 ) ( * 14700 )
      NEW Metal2 ( 69840 14700 ) ( 71280 * )
      NEW Metal2 ( 69840 14700 ) ( * 21000 )
      NEW Metal1 ( 78000 7980 ) Via1_YY
      NEW Metal2 ( 78000 7980 ) Via2_YX
      NEW Metal2 ( 71280 7980 ) Via2_YX
      NEW Metal1 ( 69840 21000 ) Via1_XY
      NEW Metal2 ( 78000 7980 ) RECT ( -100 -570 100 0 )  ;
    - stage_n[1] ( u_chain2 A_N ) ( u_chain1 Y_N ) + USE SIGNAL
      + ROUTED Metal2 ( 75600 9240 ) ( * 10080 )
      NEW Metal3 ( 75600 10080 ) ( 87120 * )
      NEW Metal4 ( 87120 10080 ) ( * 18060 )
      NEW Metal3 ( 86640 18060 ) ( 87120 * )
      NEW Metal1 ( 75600 9240 ) Via1_XY
      NEW Metal2 ( 75600 10080 ) Via2_YX
      NEW Metal3 ( 87120 10080 ) Via3_XY
      NEW Metal3 ( 87120 18060 ) Via3_XY
      NEW Metal1 ( 86640 18060 ) Via1_YY
      NEW Metal2 ( 86640 18060 ) Via2_YX
      NEW Metal2 ( 86640 18060 ) RECT ( -100 -570 100 0 )  ;
    - stage_n[2] ( u_load3 A_N ) ( u_load2 A_N ) ( u_load1 A_N ) ( u_load0 A_N ) ( u_chain2 Y_N ) + USE SIGNAL
      + ROUTED Metal3 ( 70800 18060 ) ( 76080 * )
      NEW Metal2 ( 81360 17640 ) ( * 18060 )
      NEW Metal3 ( 76080 17640 ) ( 81360 * )
      NEW Metal3 ( 76080 17640 ) ( * 18060 )
      NEW Metal3 ( 81360 17640 ) ( 84240 * )
      NEW Metal2 ( 77520 17640 ) ( * 22260 )
      NEW Metal1 ( 76080 18060 ) Via1_YY
      NEW Metal2 ( 76080 18060 ) Via2_YX
      NEW Metal1 ( 70800 18060 ) Via1_YY
      NEW Metal2 ( 70800 18060 ) Via2_YX
      NEW Metal1 ( 81360 18060 ) Via1_YY
      NEW Metal2 ( 81360 17640 ) Via2_YX
      NEW Metal1 ( 84240 17640 ) Via1_YY
      NEW Metal2 ( 84240 17640 ) Via2_YX
      NEW Metal1 ( 77520 22260 ) Via1_YY
      NEW Metal2 ( 77520 17640 ) Via2_YX
      NEW Metal2 ( 76080 18060 ) RECT ( -100 -570 100 0 ) 
      NEW Metal2 ( 70800 18060 ) RECT ( -100 -570 100 0 ) 
      NEW Metal2 ( 81360 18060 ) RECT ( -100 0 100 155 ) 
      NEW Metal2 ( 84240 17640 ) RECT ( -100 -570 100 0 ) 
      NEW Metal3 ( 77520 17640 ) RECT ( -575 -100 0 100 )  ;
END NETS
END DESIGN
