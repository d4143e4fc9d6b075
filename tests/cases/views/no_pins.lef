# A LEF whose macro has its size and an obstruction but no PIN
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO miller_opamp
  CLASS BLOCK ;
  FOREIGN miller_opamp ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.000 BY 10.000 ;
  OBS
      LAYER met1 ;
        RECT 1.000 1.000 9.000 9.000 ;
  END
END miller_opamp
END LIBRARY
