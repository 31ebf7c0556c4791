# ---------------------------------------------------------------------------
# hrm8_rl.lef  LEF abstract of hrm8_rl
# ---------------------------------------------------------------------------
# Generated from hrm8_rl.gds by python3 scripts/write_lef.py.
# Rebuild it rather than edit it.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hrm8_rl
  CLASS BLOCK ;
  ORIGIN 1.13 2.085 ;
  FOREIGN hrm8_rl 0 0 ;
  SIZE 34.2 BY 7.46 ;
  PIN OUT0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.68 -2.085 7.88 -1.685 ;
    END
  END OUT0
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.7 -2.085 27.9 -1.685 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.42 -2.085 20.62 -1.685 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.14 -2.085 13.34 -1.685 ;
    END
  END OUT3
  PIN OUT4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.86 -2.085 6.06 -1.685 ;
    END
  END OUT4
  PIN OUT5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.52 -2.085 29.72 -1.685 ;
    END
  END OUT5
  PIN OUT6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.24 -2.085 22.44 -1.685 ;
    END
  END OUT6
  PIN OUT7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.96 -2.085 15.16 -1.685 ;
    END
  END OUT7
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT -1.13 -2.04 -0.73 -1.84 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -1.1 -1.51 -0.8 4.35 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.8 -1.51 33.04 -1.21 ;
      RECT 32.74 -1.21 33.04 4.35 ;
      RECT -0.8 -0.43 0.98 -0.13 ;
      RECT 1.84 -0.43 2.8 -0.13 ;
      RECT 3.66 -0.43 4.62 -0.13 ;
      RECT 5.48 -0.43 6.44 -0.13 ;
      RECT 7.3 -0.43 8.26 -0.13 ;
      RECT 9.12 -0.43 10.08 -0.13 ;
      RECT 10.94 -0.43 11.9 -0.13 ;
      RECT 12.76 -0.43 13.72 -0.13 ;
      RECT 14.58 -0.43 15.54 -0.13 ;
      RECT 16.4 -0.43 17.36 -0.13 ;
      RECT 18.22 -0.43 19.18 -0.13 ;
      RECT 20.04 -0.43 21 -0.13 ;
      RECT 21.86 -0.43 22.82 -0.13 ;
      RECT 23.68 -0.43 24.64 -0.13 ;
      RECT 25.5 -0.43 26.46 -0.13 ;
      RECT 27.32 -0.43 28.28 -0.13 ;
      RECT 29.14 -0.43 30.1 -0.13 ;
      RECT 30.96 -0.43 32.74 -0.13 ;
      RECT -0.8 2.97 0.98 3.27 ;
      RECT 1.84 2.97 2.8 3.27 ;
      RECT 3.66 2.97 4.62 3.27 ;
      RECT 5.48 2.97 6.44 3.27 ;
      RECT 7.3 2.97 8.26 3.27 ;
      RECT 9.12 2.97 10.08 3.27 ;
      RECT 10.94 2.97 11.9 3.27 ;
      RECT 12.76 2.97 13.72 3.27 ;
      RECT 14.58 2.97 15.54 3.27 ;
      RECT 16.4 2.97 17.36 3.27 ;
      RECT 18.22 2.97 19.18 3.27 ;
      RECT 20.04 2.97 21 3.27 ;
      RECT 21.86 2.97 22.82 3.27 ;
      RECT 23.68 2.97 24.64 3.27 ;
      RECT 25.5 2.97 26.46 3.27 ;
      RECT 27.32 2.97 28.28 3.27 ;
      RECT 29.14 2.97 30.1 3.27 ;
      RECT 30.96 2.97 32.74 3.27 ;
      RECT -0.8 4.05 32.74 4.35 ;
    LAYER Metal2 ;
      RECT 2.22 -2.085 2.42 -0.135 ;
      RECT 4.04 -2.085 4.24 -0.135 ;
      RECT 9.5 -2.085 9.7 -0.135 ;
      RECT 11.32 -2.085 11.52 -0.135 ;
      RECT 16.78 -2.085 16.98 -0.135 ;
      RECT 18.6 -2.085 18.8 -0.135 ;
      RECT 24.06 -2.085 24.26 -0.135 ;
      RECT 25.88 -2.085 26.08 -0.135 ;
      RECT 5.86 -1.685 6.06 -0.135 ;
      RECT 7.68 -1.685 7.88 -0.135 ;
      RECT 13.14 -1.685 13.34 -0.135 ;
      RECT 14.96 -1.685 15.16 -0.135 ;
      RECT 20.42 -1.685 20.62 -0.135 ;
      RECT 22.24 -1.685 22.44 -0.135 ;
      RECT 27.7 -1.685 27.9 -0.135 ;
      RECT 29.52 -1.685 29.72 -0.135 ;
      RECT 2.22 2.975 2.42 4.925 ;
      RECT 4.04 2.975 4.24 5.375 ;
      RECT 5.86 2.975 6.06 5.375 ;
      RECT 7.68 2.975 7.88 4.925 ;
      RECT 9.5 2.975 9.7 4.925 ;
      RECT 11.32 2.975 11.52 5.375 ;
      RECT 13.14 2.975 13.34 5.375 ;
      RECT 14.96 2.975 15.16 4.925 ;
      RECT 16.78 2.975 16.98 4.925 ;
      RECT 18.6 2.975 18.8 5.375 ;
      RECT 20.42 2.975 20.62 5.375 ;
      RECT 22.24 2.975 22.44 4.925 ;
      RECT 24.06 2.975 24.26 4.925 ;
      RECT 25.88 2.975 26.08 5.375 ;
      RECT 27.7 2.975 27.9 5.375 ;
      RECT 29.52 2.975 29.72 4.925 ;
    LAYER Metal3 ;
      RECT -0.73 -2.04 26.125 -1.84 ;
      RECT 2.175 4.68 7.925 4.88 ;
      RECT 9.455 4.68 15.205 4.88 ;
      RECT 16.735 4.68 22.485 4.88 ;
      RECT 24.015 4.68 29.765 4.88 ;
      RECT 3.995 5.13 6.105 5.33 ;
      RECT 11.275 5.13 13.385 5.33 ;
      RECT 18.555 5.13 20.665 5.33 ;
      RECT 25.835 5.13 27.945 5.33 ;
  END
END hrm8_rl

END LIBRARY
