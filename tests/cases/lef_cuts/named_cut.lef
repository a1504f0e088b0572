VERSION 5.7 ;
MACRO cutcase
  CLASS CORE ;
  SIZE 0.960 BY 5.040 ;
  OBS
      LAYER Via1 ;
        RECT 0.110 2.605 0.300 2.795 ;
  END
END cutcase
END LIBRARY
