# ---------------------------------------------------------------------------
# hrm8_cbb.lef  LEF abstract of hrm8_cbb
# ---------------------------------------------------------------------------
# Generated from hrm8_cbb.gds by python3 scripts/write_lef.py.
# Rebuild it rather than edit it.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hrm8_cbb
  CLASS BLOCK ;
  ORIGIN 0.6 1.6 ;
  FOREIGN hrm8_cbb 0 0 ;
  SIZE 33.68 BY 16.18 ;
  PIN OUT0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.1 -1.6 2.1 -0.6 ;
    END
  END OUT0
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 17.34 13.58 19.34 14.58 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 5.475 13.58 6.475 14.58 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 17.34 -1.6 19.34 -0.6 ;
    END
  END OUT3
  PIN OUT4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 5.475 -1.6 6.475 -0.6 ;
    END
  END OUT4
  PIN OUT5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 22.715 13.58 23.715 14.58 ;
    END
  END OUT5
  PIN OUT6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.1 13.58 2.1 14.58 ;
    END
  END OUT6
  PIN OUT7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 22.715 -1.6 23.715 -0.6 ;
    END
  END OUT7
  OBS
    LAYER Metal5 ;
      RECT -0.6 -0.6 6.475 6.17 ;
      RECT 8.765 -0.6 15.84 6.17 ;
      RECT 16.64 -0.6 23.715 6.17 ;
      RECT 26.005 -0.6 33.08 6.17 ;
      RECT 6.685 0.22 8.765 1.22 ;
      RECT 23.925 0.22 26.005 1.22 ;
      RECT 6.475 4.35 8.555 5.35 ;
      RECT 23.715 4.35 25.795 5.35 ;
      RECT -0.6 6.81 6.475 13.58 ;
      RECT 8.765 6.81 15.84 13.58 ;
      RECT 16.64 6.81 23.715 13.58 ;
      RECT 26.005 6.81 33.08 13.58 ;
      RECT 6.685 7.63 8.765 8.63 ;
      RECT 23.925 7.63 26.005 8.63 ;
      RECT 6.475 11.76 8.555 12.76 ;
      RECT 23.715 11.76 25.795 12.76 ;
    LAYER TopMetal1 ;
      RECT -0.1 -0.1 7.625 1.54 ;
      RECT 9.265 -0.1 15.34 4.03 ;
      RECT 17.14 -0.1 24.865 1.54 ;
      RECT 26.505 -0.1 32.58 4.03 ;
      RECT -0.1 1.54 5.975 5.67 ;
      RECT 17.14 1.54 23.215 5.67 ;
      RECT 7.615 4.03 15.34 5.67 ;
      RECT 24.855 4.03 32.58 5.67 ;
      RECT -0.1 7.31 7.625 8.95 ;
      RECT 9.265 7.31 15.34 11.44 ;
      RECT 17.14 7.31 24.865 8.95 ;
      RECT 26.505 7.31 32.58 11.44 ;
      RECT -0.1 8.95 5.975 13.08 ;
      RECT 17.14 8.95 23.215 13.08 ;
      RECT 7.615 11.44 15.34 13.08 ;
      RECT 24.855 11.44 32.58 13.08 ;
    LAYER TopMetal2 ;
      RECT 0.1 -0.6 2.1 3.785 ;
      RECT 17.34 -0.6 19.34 3.785 ;
      RECT 2.1 1.785 5.775 3.785 ;
      RECT 9.465 1.785 15.14 3.785 ;
      RECT 19.34 1.785 23.015 3.785 ;
      RECT 26.705 1.785 32.38 3.785 ;
      RECT 0.1 9.195 2.1 13.58 ;
      RECT 2.1 9.195 5.775 11.195 ;
      RECT 9.465 9.195 15.14 11.195 ;
      RECT 17.34 9.195 19.34 13.58 ;
      RECT 19.34 9.195 23.015 11.195 ;
      RECT 26.705 9.195 32.38 11.195 ;
  END
END hrm8_cbb

END LIBRARY
