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
  SIZE 114.82 BY 106.54 ;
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
        RECT 57.83 103.94 59.83 104.94 ;
    END
  END IN1
  PIN IN2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 25.8 103.94 26.8 104.94 ;
    END
  END IN2
  PIN IN3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 57.83 -1.6 59.83 -0.6 ;
    END
  END IN3
  PIN IN4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 25.8 -1.6 26.8 -0.6 ;
    END
  END IN4
  PIN IN5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 83.53 103.94 84.53 104.94 ;
    END
  END IN5
  PIN IN6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.1 103.94 2.1 104.94 ;
    END
  END IN6
  PIN IN7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 83.53 -1.6 84.53 -0.6 ;
    END
  END IN7
  OBS
    LAYER Metal5 ;
      RECT -0.6 -0.6 26.8 51.35 ;
      RECT 29.09 -0.6 56.49 51.35 ;
      RECT 57.13 -0.6 84.53 51.35 ;
      RECT 86.82 -0.6 114.22 51.35 ;
      RECT 27.01 0.22 29.09 1.22 ;
      RECT 84.74 0.22 86.82 1.22 ;
      RECT 26.8 49.53 28.88 50.53 ;
      RECT 84.53 49.53 86.61 50.53 ;
      RECT -0.6 51.99 26.8 103.94 ;
      RECT 29.09 51.99 56.49 103.94 ;
      RECT 57.13 51.99 84.53 103.94 ;
      RECT 86.82 51.99 114.22 103.94 ;
      RECT 27.01 52.81 29.09 53.81 ;
      RECT 84.74 52.81 86.82 53.81 ;
      RECT 26.8 102.12 28.88 103.12 ;
      RECT 84.53 102.12 86.61 103.12 ;
    LAYER TopMetal1 ;
      RECT -0.1 -0.1 27.95 1.54 ;
      RECT 29.59 -0.1 55.99 49.21 ;
      RECT 57.63 -0.1 85.68 1.54 ;
      RECT 87.32 -0.1 113.72 49.21 ;
      RECT -0.1 1.54 26.3 50.85 ;
      RECT 57.63 1.54 84.03 50.85 ;
      RECT 27.94 49.21 55.99 50.85 ;
      RECT 85.67 49.21 113.72 50.85 ;
      RECT -0.1 52.49 27.95 54.13 ;
      RECT 29.59 52.49 55.99 101.8 ;
      RECT 57.63 52.49 85.68 54.13 ;
      RECT 87.32 52.49 113.72 101.8 ;
      RECT -0.1 54.13 26.3 103.44 ;
      RECT 57.63 54.13 84.03 103.44 ;
      RECT 27.94 101.8 55.99 103.44 ;
      RECT 85.67 101.8 113.72 103.44 ;
    LAYER TopMetal2 ;
      RECT 0.1 -0.6 2.1 24.375 ;
      RECT 57.83 -0.6 59.83 24.375 ;
      RECT 0.1 24.375 26.1 26.375 ;
      RECT 29.79 24.375 55.79 26.375 ;
      RECT 57.83 24.375 83.83 26.375 ;
      RECT 87.52 24.375 113.52 26.375 ;
      RECT 0.1 76.965 26.1 78.965 ;
      RECT 29.79 76.965 55.79 78.965 ;
      RECT 57.83 76.965 83.83 78.965 ;
      RECT 87.52 76.965 113.52 78.965 ;
      RECT 0.1 78.965 2.1 103.94 ;
      RECT 57.83 78.965 59.83 103.94 ;
  END
END hrm8_cin

END LIBRARY
