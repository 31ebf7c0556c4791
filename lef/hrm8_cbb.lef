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
  SIZE 33.52 BY 16.18 ;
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
        RECT 17.18 13.58 19.18 14.58 ;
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
        RECT 17.18 -1.6 19.18 -0.6 ;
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
        RECT 22.555 13.58 23.555 14.58 ;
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
        RECT 22.555 -1.6 23.555 -0.6 ;
    END
  END OUT7
  OBS
    LAYER Metal5 ;
      RECT -0.6 -0.6 6.475 6.17 ;
      RECT 8.765 -0.6 15.84 6.17 ;
      RECT 16.48 -0.6 23.555 6.17 ;
      RECT 25.845 -0.6 32.92 6.17 ;
      RECT 6.685 0.22 8.765 1.22 ;
      RECT 23.765 0.22 25.845 1.22 ;
      RECT 6.475 4.35 8.555 5.35 ;
      RECT 23.555 4.35 25.635 5.35 ;
      RECT -0.6 6.81 6.475 13.58 ;
      RECT 8.765 6.81 15.84 13.58 ;
      RECT 16.48 6.81 23.555 13.58 ;
      RECT 25.845 6.81 32.92 13.58 ;
      RECT 6.685 7.63 8.765 8.63 ;
      RECT 23.765 7.63 25.845 8.63 ;
      RECT 6.475 11.76 8.555 12.76 ;
      RECT 23.555 11.76 25.635 12.76 ;
    LAYER TopMetal1 ;
      RECT -0.1 -0.1 7.625 1.54 ;
      RECT 9.265 -0.1 15.34 4.03 ;
      RECT 16.98 -0.1 24.705 1.54 ;
      RECT 26.345 -0.1 32.42 4.03 ;
      RECT -0.1 1.54 5.975 5.67 ;
      RECT 16.98 1.54 23.055 5.67 ;
      RECT 7.615 4.03 15.34 5.67 ;
      RECT 24.695 4.03 32.42 5.67 ;
      RECT -0.1 7.31 7.625 8.95 ;
      RECT 9.265 7.31 15.34 11.44 ;
      RECT 16.98 7.31 24.705 8.95 ;
      RECT 26.345 7.31 32.42 11.44 ;
      RECT -0.1 8.95 5.975 13.08 ;
      RECT 16.98 8.95 23.055 13.08 ;
      RECT 7.615 11.44 15.34 13.08 ;
      RECT 24.695 11.44 32.42 13.08 ;
    LAYER TopMetal2 ;
      RECT 0.1 -0.6 2.1 3.785 ;
      RECT 17.18 -0.6 19.18 3.785 ;
      RECT 2.1 1.785 5.775 3.785 ;
      RECT 9.465 1.785 15.14 3.785 ;
      RECT 19.18 1.785 22.855 3.785 ;
      RECT 26.545 1.785 32.22 3.785 ;
      RECT 0.1 9.195 2.1 13.58 ;
      RECT 2.1 9.195 5.775 11.195 ;
      RECT 9.465 9.195 15.14 11.195 ;
      RECT 17.18 9.195 19.18 13.58 ;
      RECT 19.18 9.195 22.855 11.195 ;
      RECT 26.545 9.195 32.22 11.195 ;
  END
END hrm8_cbb

END LIBRARY
