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
  ORIGIN 0.6 0.6 ;
  FOREIGN hrm8_cbb 0 0 ;
  SIZE 40.9 BY 63.2 ;
  PIN OUT0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 33.23 61.6 33.85 62.6 ;
    END
  END OUT0
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 34.06 61.6 34.68 62.6 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 34.89 61.6 35.51 62.6 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 35.72 61.6 36.34 62.6 ;
    END
  END OUT3
  PIN OUT4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 36.55 61.6 37.17 62.6 ;
    END
  END OUT4
  PIN OUT5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 37.38 61.6 38 62.6 ;
    END
  END OUT5
  PIN OUT6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 38.21 61.6 38.83 62.6 ;
    END
  END OUT6
  PIN OUT7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 39.04 61.6 39.66 62.6 ;
    END
  END OUT7
  OBS
    LAYER Metal5 ;
      RECT -0.6 -0.6 11.565 6.6 ;
      RECT 15.745 -0.6 27.91 6.6 ;
      RECT 27.91 0.69 30.31 1.31 ;
      RECT 37.38 0.69 38 61.6 ;
      RECT 11.565 4.69 13.965 5.31 ;
      RECT 34.06 4.69 34.68 61.6 ;
      RECT -0.6 7.4 11.565 14.6 ;
      RECT 15.745 7.4 27.91 14.6 ;
      RECT 27.91 8.69 30.31 9.31 ;
      RECT 38.21 8.69 38.83 61.6 ;
      RECT 11.565 12.69 13.965 13.31 ;
      RECT 34.89 12.69 35.51 61.6 ;
      RECT -0.6 15.4 11.565 22.6 ;
      RECT 15.745 15.4 27.91 22.6 ;
      RECT 27.91 16.69 30.31 17.31 ;
      RECT 39.04 16.69 39.66 61.6 ;
      RECT 11.565 20.69 13.965 21.31 ;
      RECT 35.72 20.69 36.34 61.6 ;
      RECT -0.6 23.4 11.565 30.6 ;
      RECT 15.745 23.4 27.91 30.6 ;
      RECT 27.91 24.69 30.31 25.31 ;
      RECT 33.23 24.69 33.85 61.6 ;
      RECT 11.565 28.69 13.965 29.31 ;
      RECT 36.55 28.69 37.17 61.6 ;
      RECT -0.6 31.4 11.565 38.6 ;
      RECT 15.745 31.4 27.91 38.6 ;
      RECT 27.91 32.69 30.31 33.31 ;
      RECT 11.565 36.69 13.965 37.31 ;
      RECT -0.6 39.4 11.565 46.6 ;
      RECT 15.745 39.4 27.91 46.6 ;
      RECT 27.91 40.69 30.31 41.31 ;
      RECT 11.565 44.69 13.965 45.31 ;
      RECT -0.6 47.4 11.565 54.6 ;
      RECT 15.745 47.4 27.91 54.6 ;
      RECT 27.91 48.69 30.31 49.31 ;
      RECT 11.565 52.69 13.965 53.31 ;
      RECT -0.6 55.4 11.565 62.6 ;
      RECT 15.745 55.4 27.91 62.6 ;
      RECT 27.91 56.69 30.31 57.31 ;
      RECT 11.565 60.69 13.965 61.31 ;
    LAYER TopMetal1 ;
      RECT -0.1 -0.1 11.065 6.1 ;
      RECT 16.245 -0.1 27.41 6.1 ;
      RECT 29.05 0.05 30.95 1.95 ;
      RECT 36.74 0.05 38.64 1.95 ;
      RECT 12.705 4.05 14.605 5.95 ;
      RECT 33.42 4.05 35.32 5.95 ;
      RECT -0.1 7.9 11.065 14.1 ;
      RECT 16.245 7.9 27.41 14.1 ;
      RECT 29.05 8.05 30.95 9.95 ;
      RECT 37.57 8.05 39.47 9.95 ;
      RECT 12.705 12.05 14.605 13.95 ;
      RECT 34.25 12.05 36.15 13.95 ;
      RECT -0.1 15.9 11.065 22.1 ;
      RECT 16.245 15.9 27.41 22.1 ;
      RECT 29.05 16.05 30.95 17.95 ;
      RECT 38.4 16.05 40.3 17.95 ;
      RECT 12.705 20.05 14.605 21.95 ;
      RECT 35.08 20.05 36.98 21.95 ;
      RECT -0.1 23.9 11.065 30.1 ;
      RECT 16.245 23.9 27.41 30.1 ;
      RECT 29.05 24.05 30.95 25.95 ;
      RECT 32.59 24.05 34.49 25.95 ;
      RECT 12.705 28.05 14.605 29.95 ;
      RECT 35.91 28.05 37.81 29.95 ;
      RECT -0.1 31.9 11.065 38.1 ;
      RECT 16.245 31.9 27.41 38.1 ;
      RECT 29.05 32.05 30.95 33.95 ;
      RECT 35.91 32.05 37.81 33.95 ;
      RECT 12.705 36.05 14.605 37.95 ;
      RECT 32.59 36.05 34.49 37.95 ;
      RECT -0.1 39.9 11.065 46.1 ;
      RECT 16.245 39.9 27.41 46.1 ;
      RECT 29.05 40.05 30.95 41.95 ;
      RECT 35.08 40.05 36.98 41.95 ;
      RECT 12.705 44.05 14.605 45.95 ;
      RECT 38.4 44.05 40.3 45.95 ;
      RECT -0.1 47.9 11.065 54.1 ;
      RECT 16.245 47.9 27.41 54.1 ;
      RECT 29.05 48.05 30.95 49.95 ;
      RECT 34.25 48.05 36.15 49.95 ;
      RECT 12.705 52.05 14.605 53.95 ;
      RECT 37.57 52.05 39.47 53.95 ;
      RECT -0.1 55.9 11.065 62.1 ;
      RECT 16.245 55.9 27.41 62.1 ;
      RECT 29.05 56.05 30.95 57.95 ;
      RECT 33.42 56.05 35.32 57.95 ;
      RECT 12.705 60.05 14.605 61.95 ;
      RECT 36.74 60.05 38.64 61.95 ;
    LAYER TopMetal2 ;
      RECT 4.53 0 38.64 2 ;
      RECT 12.705 4 35.32 6 ;
      RECT 4.53 8 39.47 10 ;
      RECT 12.705 12 36.15 14 ;
      RECT 4.53 16 40.3 18 ;
      RECT 12.705 20 36.98 22 ;
      RECT 4.53 24 34.49 26 ;
      RECT 12.705 28 37.81 30 ;
      RECT 4.53 32 37.81 34 ;
      RECT 12.705 36 34.49 38 ;
      RECT 4.53 40 36.98 42 ;
      RECT 12.705 44 40.3 46 ;
      RECT 4.53 48 36.15 50 ;
      RECT 12.705 52 39.47 54 ;
      RECT 4.53 56 35.32 58 ;
      RECT 12.705 60 38.64 62 ;
  END
END hrm8_cbb

END LIBRARY
