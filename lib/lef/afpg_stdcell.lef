VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
SITE afpg_DoubleSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END afpg_DoubleSite

MACRO afpg_nand3_v2t3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN afpg_nand3_v2t3_1 0 0 ;
  SIZE 3.84 BY 7.56 ;
  SYMMETRY X Y ;
  SITE afpg_DoubleSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.79 1.5 2.05 2.3 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.31 1.5 1.57 2.3 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 1.5 1.09 2.3 ;
    END
  END A3
  PIN PH3N
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3380 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 5.7 1.105 6.06 ;
    END
  END PH3N
  PIN PH12
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.75 1.5 3.01 2.3 ;
    END
  END PH12
  PIN PH34
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 5.7 1.61 6.405 ;
    END
  END PH34
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.18 4.85 2.3 5.23 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0 7.34 3.84 7.78 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.4 0.66 0.56 2.525 ;
        RECT 0.4 2.525 0.82 3.125 ;
        RECT 0.66 4 0.82 5.395 ;
        RECT 0.66 6.3 0.82 7.34 ;
        RECT 1.18 2.525 1.34 3.56 ;
        RECT 1.18 4.455 1.34 4.85 ;
        RECT 1.18 5.23 1.34 5.395 ;
        RECT 1.83 2.57 2.48 2.83 ;
        RECT 2.14 5.23 2.3 6.9 ;
        RECT 2.32 0.66 2.48 2.57 ;
        RECT 3.06 0.22 3.22 1.26 ;
  END
END afpg_nand3_v2t3_1

MACRO afpg_nand3_v2t1_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN afpg_nand3_v2t1_1 0 0 ;
  SIZE 3.84 BY 7.56 ;
  SYMMETRY X Y ;
  SITE afpg_DoubleSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.79 1.5 2.05 2.3 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.31 1.5 1.57 2.3 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 1.5 1.09 2.3 ;
    END
  END A3
  PIN PH1N
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3380 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 5.7 1.105 6.06 ;
    END
  END PH1N
  PIN PH34
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.75 1.5 3.01 2.3 ;
    END
  END PH34
  PIN PH12
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 5.7 1.61 6.405 ;
    END
  END PH12
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.18 4.85 2.3 5.23 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0 7.34 3.84 7.78 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.4 0.66 0.56 2.525 ;
        RECT 0.4 2.525 0.82 3.125 ;
        RECT 0.66 4 0.82 5.395 ;
        RECT 0.66 6.3 0.82 7.34 ;
        RECT 1.18 2.525 1.34 3.56 ;
        RECT 1.18 4.455 1.34 4.85 ;
        RECT 1.18 5.23 1.34 5.395 ;
        RECT 1.83 2.57 2.48 2.83 ;
        RECT 2.14 5.23 2.3 6.9 ;
        RECT 2.32 0.66 2.48 2.57 ;
        RECT 3.06 0.22 3.22 1.26 ;
  END
END afpg_nand3_v2t1_1

MACRO afpg_nand6_v2t3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN afpg_nand6_v2t3_1 0 0 ;
  SIZE 4.32 BY 7.56 ;
  SYMMETRY X Y ;
  SITE afpg_DoubleSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.23 1.5 3.49 2.3 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.75 1.5 3.01 2.3 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.27 1.5 2.53 2.3 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.79 1.5 2.05 2.3 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.31 1.5 1.57 2.3 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 1.5 1.09 2.3 ;
    END
  END A6
  PIN PH3N
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3380 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 5.7 1.105 6.06 ;
    END
  END PH3N
  PIN PH12
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.23 5.26 3.49 6.06 ;
    END
  END PH12
  PIN PH34
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 5.7 1.61 6.405 ;
    END
  END PH34
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.18 4.85 2.3 5.23 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0 7.34 4.32 7.78 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.4 0.66 0.56 2.525 ;
        RECT 0.4 2.525 0.82 3.125 ;
        RECT 0.66 4 0.82 5.395 ;
        RECT 0.66 6.3 0.82 7.34 ;
        RECT 1.18 2.525 1.34 3.56 ;
        RECT 1.18 4.455 1.34 4.85 ;
        RECT 1.18 5.23 1.34 5.395 ;
        RECT 1.83 2.57 3.76 2.83 ;
        RECT 2.14 5.23 2.3 6.9 ;
        RECT 3.02 6.3 3.18 7.34 ;
        RECT 3.71 5.75 3.97 6.01 ;
        RECT 3.76 0.66 3.92 2.83 ;
        RECT 3.76 6.01 3.92 6.9 ;
  END
END afpg_nand6_v2t3_1

MACRO afpg_nand6_v2t1_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN afpg_nand6_v2t1_1 0 0 ;
  SIZE 4.32 BY 7.56 ;
  SYMMETRY X Y ;
  SITE afpg_DoubleSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.23 1.5 3.49 2.3 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.75 1.5 3.01 2.3 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.27 1.5 2.53 2.3 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.79 1.5 2.05 2.3 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.31 1.5 1.57 2.3 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 1.5 1.09 2.3 ;
    END
  END A6
  PIN PH1N
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3380 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 5.7 1.105 6.06 ;
    END
  END PH1N
  PIN PH34
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.23 5.26 3.49 6.06 ;
    END
  END PH34
  PIN PH12
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 5.7 1.61 6.405 ;
    END
  END PH12
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.18 4.85 2.3 5.23 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0 7.34 4.32 7.78 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.4 0.66 0.56 2.525 ;
        RECT 0.4 2.525 0.82 3.125 ;
        RECT 0.66 4 0.82 5.395 ;
        RECT 0.66 6.3 0.82 7.34 ;
        RECT 1.18 2.525 1.34 3.56 ;
        RECT 1.18 4.455 1.34 4.85 ;
        RECT 1.18 5.23 1.34 5.395 ;
        RECT 1.83 2.57 3.76 2.83 ;
        RECT 2.14 5.23 2.3 6.9 ;
        RECT 3.02 6.3 3.18 7.34 ;
        RECT 3.71 5.75 3.97 6.01 ;
        RECT 3.76 0.66 3.92 2.83 ;
        RECT 3.76 6.01 3.92 6.9 ;
  END
END afpg_nand6_v2t1_1

MACRO afpg_nand9_v2t3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN afpg_nand9_v2t3_1 0 0 ;
  SIZE 5.76 BY 7.56 ;
  SYMMETRY X Y ;
  SITE afpg_DoubleSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.67 1.5 4.93 2.3 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.19 1.5 4.45 2.3 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.71 1.5 3.97 2.3 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.23 1.5 3.49 2.3 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.75 1.5 3.01 2.3 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.27 1.5 2.53 2.3 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.79 1.5 2.05 2.3 ;
    END
  END A7
  PIN A8
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.31 1.5 1.57 2.3 ;
    END
  END A8
  PIN A9
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 1.5 1.09 2.3 ;
    END
  END A9
  PIN PH3N
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3380 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 5.7 1.105 6.06 ;
    END
  END PH3N
  PIN PH12
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.23 5.26 3.49 6.06 ;
    END
  END PH12
  PIN PH34
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 5.7 1.61 6.405 ;
    END
  END PH34
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.18 4.85 2.3 5.23 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 0 7.34 5.76 7.78 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.4 0.66 0.56 2.525 ;
        RECT 0.4 2.525 0.82 3.125 ;
        RECT 0.66 4 0.82 5.395 ;
        RECT 0.66 6.3 0.82 7.34 ;
        RECT 1.18 2.525 1.34 3.56 ;
        RECT 1.18 4.455 1.34 4.85 ;
        RECT 1.18 5.23 1.34 5.395 ;
        RECT 1.83 2.57 5.2 2.83 ;
        RECT 2.14 5.23 2.3 6.9 ;
        RECT 3.02 6.3 3.18 7.34 ;
        RECT 3.71 5.75 3.97 6.01 ;
        RECT 3.76 6.01 3.92 6.9 ;
        RECT 5.2 0.66 5.36 2.83 ;
  END
END afpg_nand9_v2t3_1

MACRO afpg_nand9_v2t1_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN afpg_nand9_v2t1_1 0 0 ;
  SIZE 5.76 BY 7.56 ;
  SYMMETRY X Y ;
  SITE afpg_DoubleSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.67 1.5 4.93 2.3 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.19 1.5 4.45 2.3 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.71 1.5 3.97 2.3 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.23 1.5 3.49 2.3 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.75 1.5 3.01 2.3 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.27 1.5 2.53 2.3 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.79 1.5 2.05 2.3 ;
    END
  END A7
  PIN A8
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.31 1.5 1.57 2.3 ;
    END
  END A8
  PIN A9
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 1.5 1.09 2.3 ;
    END
  END A9
  PIN PH1N
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3380 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 5.7 1.105 6.06 ;
    END
  END PH1N
  PIN PH34
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.23 5.26 3.49 6.06 ;
    END
  END PH34
  PIN PH12
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 5.7 1.61 6.405 ;
    END
  END PH12
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.18 4.85 2.3 5.23 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 0 7.34 5.76 7.78 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.4 0.66 0.56 2.525 ;
        RECT 0.4 2.525 0.82 3.125 ;
        RECT 0.66 4 0.82 5.395 ;
        RECT 0.66 6.3 0.82 7.34 ;
        RECT 1.18 2.525 1.34 3.56 ;
        RECT 1.18 4.455 1.34 4.85 ;
        RECT 1.18 5.23 1.34 5.395 ;
        RECT 1.83 2.57 5.2 2.83 ;
        RECT 2.14 5.23 2.3 6.9 ;
        RECT 3.02 6.3 3.18 7.34 ;
        RECT 3.71 5.75 3.97 6.01 ;
        RECT 3.76 6.01 3.92 6.9 ;
        RECT 5.2 0.66 5.36 2.83 ;
  END
END afpg_nand9_v2t1_1

MACRO afpg_nand3_c4t3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN afpg_nand3_c4t3_1 0 0 ;
  SIZE 2.88 BY 7.56 ;
  SYMMETRY X Y ;
  SITE afpg_DoubleSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.115 1.125 1.825 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.115 1.605 1.825 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.115 2.085 1.825 ;
    END
  END A3
  PIN PH3N
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1456 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 2.415 1.105 3.045 ;
    END
  END PH3N
  PIN PH4
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.5 0.645 2.205 ;
    END
  END PH4
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 0.66 2.515 2.325 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0 7.34 2.88 7.78 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.175 0.22 0.335 1.26 ;
        RECT 1.57 2.165 1.73 3.56 ;
        RECT 2.09 2.165 2.295 2.325 ;
        RECT 2.09 2.325 2.25 3.105 ;
  END
END afpg_nand3_c4t3_1

MACRO afpg_nand3_c4t1_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN afpg_nand3_c4t1_1 0 0 ;
  SIZE 2.88 BY 7.56 ;
  SYMMETRY X Y ;
  SITE afpg_DoubleSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.115 1.125 1.825 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.115 1.605 1.825 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.115 2.085 1.825 ;
    END
  END A3
  PIN PH1N
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1456 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 2.415 1.105 3.045 ;
    END
  END PH1N
  PIN PH2
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.5 0.645 2.205 ;
    END
  END PH2
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 0.66 2.515 2.325 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0 7.34 2.88 7.78 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.175 0.22 0.335 1.26 ;
        RECT 1.57 2.165 1.73 3.56 ;
        RECT 2.09 2.165 2.295 2.325 ;
        RECT 2.09 2.325 2.25 3.105 ;
  END
END afpg_nand3_c4t1_1

END LIBRARY
