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
  SIZE 287.3 BY 28.11 ;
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
        RECT 144.07 -1.6 146.07 -0.6 ;
    END
  END GM5
  PIN GM6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 186.56 -1.6 188.56 -0.6 ;
    END
  END GM6
  PIN GM7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 245.55 -1.6 247.55 -0.6 ;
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
        RECT 184.22 -1.6 185.22 -0.6 ;
    END
  END PATH5
  PIN PATH6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 243.21 -1.6 244.21 -0.6 ;
    END
  END PATH6
  PIN PATH7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 285.7 -1.6 286.7 -0.6 ;
    END
  END PATH7
  OBS
    LAYER Metal5 ;
      RECT -0.6 -0.6 41.25 26.51 ;
      RECT 41.89 -0.6 100.24 26.51 ;
      RECT 100.88 -0.6 142.73 26.51 ;
      RECT 143.37 -0.6 185.22 26.51 ;
      RECT 185.86 -0.6 244.21 26.51 ;
      RECT 244.85 -0.6 286.7 26.51 ;
    LAYER TopMetal1 ;
      RECT -0.1 -0.1 40.75 26.01 ;
      RECT 42.39 -0.1 99.74 26.01 ;
      RECT 101.38 -0.1 142.23 26.01 ;
      RECT 143.87 -0.1 184.72 26.01 ;
      RECT 186.36 -0.1 243.71 26.01 ;
      RECT 245.35 -0.1 286.2 26.01 ;
    LAYER TopMetal2 ;
      RECT 0.1 -0.6 2.1 13.955 ;
      RECT 42.59 -0.6 44.59 13.955 ;
      RECT 101.58 -0.6 103.58 13.955 ;
      RECT 144.07 -0.6 146.07 13.955 ;
      RECT 186.56 -0.6 188.56 13.955 ;
      RECT 245.55 -0.6 247.55 13.955 ;
      RECT 2.1 11.955 40.55 13.955 ;
      RECT 44.59 11.955 99.54 13.955 ;
      RECT 103.58 11.955 142.03 13.955 ;
      RECT 146.07 11.955 184.52 13.955 ;
      RECT 188.56 11.955 243.51 13.955 ;
      RECT 247.55 11.955 286 13.955 ;
  END
END hrm8_cc

END LIBRARY
