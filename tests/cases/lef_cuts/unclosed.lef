VERSION 5.7 ;
MACRO cutcase
  CLASS CORE ;
  SIZE 0.960 BY 5.040 ;
  OBS
      LAYER Metal1 ;
        RECT 0.100 2.555 0.310 2.845 ;
  END
END LIBRARY
