VERSION 5.7 ;
MACRO cutcase
  CLASS CORE ;
  SIZE 0.960 BY 5.040 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 2.600 0.860 2.800 ;
    END
  END A
END cutcase
END LIBRARY
