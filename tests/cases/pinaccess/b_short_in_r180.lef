# Case for afpg.signoff.pinaccess whose orientations differ: the size is
# half a pitch off the track grid each way (1.68 = 3.5 x 0.48, 7.77 =
# 18.5 x 0.42), so mirrored in x the cell meets the vertical tracks at
# x = 0.24 + 0.48 k of its own coordinates, mirrored in y the horizontal
# ones at y = 0.21 + 0.42 k. Pins A and C hold 2 or 3 positions in every
# orientation. Pin B: a strap at x = 0.48 (Via1 at y 3.36, 3.78 and,
# mirrored in y, 3.57, 3.99), a bar too low for a Via1, and a strap at
# x = 1.20, reached only mirrored in x, that holds y 3.36, 3.78 and
# 3.57; it stops at y = 4.09, 5 nm short of a Via1 at 3.99.
# B: 2, 2, 2, 1 positions in R0, MX, MY, R180.
VERSION 5.7 ;
MACRO afpg_case
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.68 BY 7.77 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 0.735 0.865 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 3.255 0.625 4.095 ;
        RECT 0.625 3.255 1.055 3.435 ;
        RECT 1.055 3.255 1.345 4.09 ;
    END
  END B
  PIN C
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 5.775 1.345 6.825 ;
    END
  END C
END afpg_case
END LIBRARY
