VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rails_units_extra ;
UNITS DISTANCE MICRONS 1000 1000 ;
DIEAREA ( 0 0 ) ( 60000 10080 ) ;
ROW ROW_0 McmlSite 0 0 N DO 125 BY 1 STEP 480 0 ;
ROW ROW_1 McmlSite 0 5040 FS DO 125 BY 1 STEP 480 0 ;
VIAS 3 ;
    - via1_2_1200_440_1_3_410_410 + VIARULE via1Array + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  + CUTSPACING 220 220  + ENCLOSURE 50 125 5 50  + ROWCOL 1 3  ;
    - via2_3_1200_440_1_3_410_410 + VIARULE via2Array + CUTSIZE 190 190  + LAYERS Metal2 Via2 Metal3  + CUTSPACING 220 220  + ENCLOSURE 5 50 50 5  + ROWCOL 1 3  ;
    - via3_4_1200_440_1_3_410_410 + VIARULE via3Array + CUTSIZE 190 190  + LAYERS Metal3 Via3 Metal4  + CUTSPACING 220 220  + ENCLOSURE 50 5 95 50  + ROWCOL 1 3  ;
END VIAS
COMPONENTS 14 ;
    - u_row0_0 mcml_buf_x1 + PLACED ( 4800 0 ) N ;
    - u_row0_1 mcml_buf_x1 + PLACED ( 10080 0 ) N ;
    - u_row0_2 mcml_buf_x1 + PLACED ( 15360 0 ) N ;
    - u_row0_3 mcml_buf_x1 + PLACED ( 20640 0 ) N ;
    - u_row0_4 mcml_buf_x1 + PLACED ( 25920 0 ) N ;
    - u_row0_5 mcml_buf_x1 + PLACED ( 31200 0 ) N ;
    - u_row0_6 mcml_buf_x1 + PLACED ( 36480 0 ) N ;
    - u_row1_0 mcml_buf_x1 + PLACED ( 4800 5040 ) FS ;
    - u_row1_1 mcml_buf_x1 + PLACED ( 10080 5040 ) FS ;
    - u_row1_2 mcml_buf_x1 + PLACED ( 15360 5040 ) FS ;
    - u_row1_3 mcml_buf_x1 + PLACED ( 20640 5040 ) FS ;
    - u_row1_4 mcml_buf_x1 + PLACED ( 25920 5040 ) FS ;
    - u_row1_5 mcml_buf_x1 + PLACED ( 31200 5040 ) FS ;
    - u_row1_6 mcml_buf_x1 + PLACED ( 36480 5040 ) FS ;
END COMPONENTS
SPECIALNETS 2 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED Metal4 1200 + SHAPE STRIPE ( 4800 4820 ) ( 4800 5260 )
      NEW Metal4 1200 + SHAPE STRIPE ( 41760 4820 ) ( 41760 5260 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 0 5040 ) ( 60000 5040 )
      NEW Metal3 0 + SHAPE STRIPE ( 4800 5040 ) via3_4_1200_440_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 4800 5040 ) via2_3_1200_440_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 4800 5040 ) via1_2_1200_440_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 41760 5040 ) via3_4_1200_440_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 41760 5040 ) via2_3_1200_440_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 41760 5040 ) via1_2_1200_440_1_3_410_410 ;
    - VSS ( * VSS ) + USE GROUND
      + ROUTED Metal4 1200 + SHAPE STRIPE ( 2400 -220 ) ( 2400 10300 )
      NEW Metal4 1200 + SHAPE STRIPE ( 44160 -220 ) ( 44160 10300 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 0 10080 ) ( 60000 10080 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 0 0 ) ( 60000 0 )
      NEW Metal3 0 + SHAPE STRIPE ( 2400 10080 ) via3_4_1200_440_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 2400 10080 ) via2_3_1200_440_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 2400 10080 ) via1_2_1200_440_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 2400 0 ) via3_4_1200_440_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 2400 0 ) via2_3_1200_440_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 2400 0 ) via1_2_1200_440_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 44160 10080 ) via3_4_1200_440_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 44160 10080 ) via2_3_1200_440_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 44160 10080 ) via1_2_1200_440_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 44160 0 ) via3_4_1200_440_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 44160 0 ) via2_3_1200_440_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 44160 0 ) via1_2_1200_440_1_3_410_410 ;
END SPECIALNETS
END DESIGN
