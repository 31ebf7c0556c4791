# ---------------------------------------------------------------------------
# hrm8_cin.lef  LEF abstract of hrm8_cin
# ---------------------------------------------------------------------------
# Generated from hrm8_cin.gds by python3 scripts/write_lef.py.
# Rebuild it rather than edit it.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hrm8_cin
  CLASS BLOCK ;
  ORIGIN 0.6 1.6 ;
  FOREIGN hrm8_cin 0 0 ;
  SIZE 154.82 BY 78.5 ;
  PIN IN0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.1 -1.6 2.1 -0.6 ;
    END
  END IN0
  PIN IN1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 77.83 75.9 79.83 76.9 ;
    END
  END IN1
  PIN IN2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 35.8 75.9 36.8 76.9 ;
    END
  END IN2
  PIN IN3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 77.83 -1.6 79.83 -0.6 ;
    END
  END IN3
  PIN IN4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 35.8 -1.6 36.8 -0.6 ;
    END
  END IN4
  PIN IN5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 113.53 75.9 114.53 76.9 ;
    END
  END IN5
  PIN IN6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.1 75.9 2.1 76.9 ;
    END
  END IN6
  PIN IN7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 113.53 -1.6 114.53 -0.6 ;
    END
  END IN7
  OBS
    LAYER Metal5 ;
      RECT -0.6 -0.6 36.8 37.33 ;
      RECT 39.09 -0.6 76.49 37.33 ;
      RECT 77.13 -0.6 114.53 37.33 ;
      RECT 116.82 -0.6 154.22 37.33 ;
      RECT 37.01 0.22 39.09 1.22 ;
      RECT 114.74 0.22 116.82 1.22 ;
      RECT 36.8 35.51 38.88 36.51 ;
      RECT 114.53 35.51 116.61 36.51 ;
      RECT -0.6 37.97 36.8 75.9 ;
      RECT 39.09 37.97 76.49 75.9 ;
      RECT 77.13 37.97 114.53 75.9 ;
      RECT 116.82 37.97 154.22 75.9 ;
      RECT 37.01 38.79 39.09 39.79 ;
      RECT 114.74 38.79 116.82 39.79 ;
      RECT 36.8 74.08 38.88 75.08 ;
      RECT 114.53 74.08 116.61 75.08 ;
    LAYER TopMetal1 ;
      RECT -0.1 -0.1 37.95 1.54 ;
      RECT 39.59 -0.1 75.99 35.19 ;
      RECT 77.63 -0.1 115.68 1.54 ;
      RECT 117.32 -0.1 153.72 35.19 ;
      RECT -0.1 1.54 36.3 36.83 ;
      RECT 77.63 1.54 114.03 36.83 ;
      RECT 37.94 35.19 75.99 36.83 ;
      RECT 115.67 35.19 153.72 36.83 ;
      RECT -0.1 38.47 37.95 40.11 ;
      RECT 39.59 38.47 75.99 73.76 ;
      RECT 77.63 38.47 115.68 40.11 ;
      RECT 117.32 38.47 153.72 73.76 ;
      RECT -0.1 40.11 36.3 75.4 ;
      RECT 77.63 40.11 114.03 75.4 ;
      RECT 37.94 73.76 75.99 75.4 ;
      RECT 115.67 73.76 153.72 75.4 ;
    LAYER TopMetal2 ;
      RECT 0.1 -0.6 2.1 19.365 ;
      RECT 77.83 -0.6 79.83 19.365 ;
      RECT 2.1 17.365 36.1 19.365 ;
      RECT 39.79 17.365 75.79 19.365 ;
      RECT 79.83 17.365 113.83 19.365 ;
      RECT 117.52 17.365 153.52 19.365 ;
      RECT 0.1 55.935 2.1 75.9 ;
      RECT 2.1 55.935 36.1 57.935 ;
      RECT 39.79 55.935 75.79 57.935 ;
      RECT 77.83 55.935 79.83 75.9 ;
      RECT 79.83 55.935 113.83 57.935 ;
      RECT 117.52 55.935 153.52 57.935 ;
  END
END hrm8_cin

END LIBRARY
