VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO afpg_case
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 7.56 ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.5 1.5 0.76 2.3 ;
    END
  END A1
  OBS
      LAYER Metal1 ;
        RECT 1.2 0.6 1.36 2.6 ;
      LAYER Metal2 ;
        RECT 0.4 4 1.6 4.2 ;
  END
END afpg_case

END LIBRARY
