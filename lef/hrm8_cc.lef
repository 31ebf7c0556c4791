# ---------------------------------------------------------------------------
# hrm8_cc.lef  LEF abstract of hrm8_cc
# ---------------------------------------------------------------------------
# Generated from hrm8_cc.gds by python3 scripts/write_lef.py.
# Rebuild it rather than edit it.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hrm8_cc
  CLASS BLOCK ;
  ORIGIN 0.6 1.6 ;
  FOREIGN hrm8_cc 0 0 ;
  SIZE 143.33 BY 56.86 ;
  PIN GM1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.1 -1.6 2.1 -0.6 ;
    END
  END GM1
  PIN GM2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 42.59 -1.6 44.59 -0.6 ;
    END
  END GM2
  PIN GM3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 101.58 -1.6 103.58 -0.6 ;
    END
  END GM3
  PIN GM5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.1 54.26 2.1 55.26 ;
    END
  END GM5
  PIN GM6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 42.59 54.26 44.59 55.26 ;
    END
  END GM6
  PIN GM7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 101.58 54.26 103.58 55.26 ;
    END
  END GM7
  PIN PATH1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 40.25 -1.6 41.25 -0.6 ;
    END
  END PATH1
  PIN PATH2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 99.24 -1.6 100.24 -0.6 ;
    END
  END PATH2
  PIN PATH3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 141.73 -1.6 142.73 -0.6 ;
    END
  END PATH3
  PIN PATH5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 40.25 54.26 41.25 55.26 ;
    END
  END PATH5
  PIN PATH6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 99.24 54.26 100.24 55.26 ;
    END
  END PATH6
  PIN PATH7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 141.73 54.26 142.73 55.26 ;
    END
  END PATH7
  OBS
    LAYER Metal5 ;
      RECT -0.6 -0.6 41.25 26.51 ;
      RECT 41.89 -0.6 100.24 26.51 ;
      RECT 100.88 -0.6 142.73 26.51 ;
      RECT -0.6 27.15 41.25 54.26 ;
      RECT 41.89 27.15 100.24 54.26 ;
      RECT 100.88 27.15 142.73 54.26 ;
    LAYER TopMetal1 ;
      RECT -0.1 -0.1 40.75 26.01 ;
      RECT 42.39 -0.1 99.74 26.01 ;
      RECT 101.38 -0.1 142.23 26.01 ;
      RECT -0.1 27.65 40.75 53.76 ;
      RECT 42.39 27.65 99.74 53.76 ;
      RECT 101.38 27.65 142.23 53.76 ;
    LAYER TopMetal2 ;
      RECT 0.1 -0.6 2.1 13.955 ;
      RECT 42.59 -0.6 44.59 13.955 ;
      RECT 101.58 -0.6 103.58 13.955 ;
      RECT 2.1 11.955 40.55 13.955 ;
      RECT 44.59 11.955 99.54 13.955 ;
      RECT 103.58 11.955 142.03 13.955 ;
      RECT 0.1 39.705 2.1 54.26 ;
      RECT 2.1 39.705 40.55 41.705 ;
      RECT 42.59 39.705 44.59 54.26 ;
      RECT 44.59 39.705 99.54 41.705 ;
      RECT 101.58 39.705 103.58 54.26 ;
      RECT 103.58 39.705 142.03 41.705 ;
  END
END hrm8_cc

END LIBRARY
