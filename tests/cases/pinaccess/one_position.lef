# Case for afpg.signoff.pinaccess: pin A holds Via1 positions at
# (0.48, 1.68) and, if its Metal1 reaches y = 2.205, (0.48, 2.10).
VERSION 5.7 ;
MACRO afpg_case
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 7.56 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 0.625 2.2 ;
    END
  END A
END afpg_case
END LIBRARY
