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
  SIZE 50.41 BY 63.2 ;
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
        RECT 38.06 61.6 38.68 62.6 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 42.89 61.6 43.51 62.6 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 47.72 61.6 48.34 62.6 ;
    END
  END OUT3
  PIN OUT4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 34.06 61.6 34.68 62.6 ;
    END
  END OUT4
  PIN OUT5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 38.89 61.6 39.51 62.6 ;
    END
  END OUT5
  PIN OUT6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 43.72 61.6 44.34 62.6 ;
    END
  END OUT6
  PIN OUT7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 48.55 61.6 49.17 62.6 ;
    END
  END OUT7
  OBS
    LAYER Metal5 ;
      RECT -0.6 -0.6 11.565 6.6 ;
      RECT 15.745 -0.6 27.91 6.6 ;
      RECT 27.91 0.69 30.31 1.31 ;
      RECT 38.89 0.69 39.51 61.6 ;
      RECT 11.565 4.69 13.965 5.31 ;
      RECT 38.06 4.69 38.68 61.6 ;
      RECT -0.6 7.4 11.565 14.6 ;
      RECT 15.745 7.4 27.91 14.6 ;
      RECT 27.91 8.69 30.31 9.31 ;
      RECT 43.72 8.69 44.34 61.6 ;
      RECT 11.565 12.69 13.965 13.31 ;
      RECT 42.89 12.69 43.51 61.6 ;
      RECT -0.6 15.4 11.565 22.6 ;
      RECT 15.745 15.4 27.91 22.6 ;
      RECT 27.91 16.69 30.31 17.31 ;
      RECT 48.55 16.69 49.17 61.6 ;
      RECT 11.565 20.69 13.965 21.31 ;
      RECT 47.72 20.69 48.34 61.6 ;
      RECT -0.6 23.4 11.565 30.6 ;
      RECT 15.745 23.4 27.91 30.6 ;
      RECT 27.91 24.69 30.31 25.31 ;
      RECT 33.23 24.69 33.85 61.6 ;
      RECT 11.565 28.69 13.965 29.31 ;
      RECT 34.06 28.69 34.68 61.6 ;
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
      RECT 38.25 0.05 40.15 1.95 ;
      RECT 12.705 4.05 14.605 5.95 ;
      RECT 37.42 4.05 39.32 5.95 ;
      RECT -0.1 7.9 11.065 14.1 ;
      RECT 16.245 7.9 27.41 14.1 ;
      RECT 29.05 8.05 30.95 9.95 ;
      RECT 43.08 8.05 44.98 9.95 ;
      RECT 12.705 12.05 14.605 13.95 ;
      RECT 42.25 12.05 44.15 13.95 ;
      RECT -0.1 15.9 11.065 22.1 ;
      RECT 16.245 15.9 27.41 22.1 ;
      RECT 29.05 16.05 30.95 17.95 ;
      RECT 47.91 16.05 49.81 17.95 ;
      RECT 12.705 20.05 14.605 21.95 ;
      RECT 47.08 20.05 48.98 21.95 ;
      RECT -0.1 23.9 11.065 30.1 ;
      RECT 16.245 23.9 27.41 30.1 ;
      RECT 29.05 24.05 30.95 25.95 ;
      RECT 32.59 24.05 34.49 25.95 ;
      RECT 12.705 28.05 14.605 29.95 ;
      RECT 33.42 28.05 35.32 29.95 ;
      RECT -0.1 31.9 11.065 38.1 ;
      RECT 16.245 31.9 27.41 38.1 ;
      RECT 29.05 32.05 30.95 33.95 ;
      RECT 33.42 32.05 35.32 33.95 ;
      RECT 12.705 36.05 14.605 37.95 ;
      RECT 32.59 36.05 34.49 37.95 ;
      RECT -0.1 39.9 11.065 46.1 ;
      RECT 16.245 39.9 27.41 46.1 ;
      RECT 29.05 40.05 30.95 41.95 ;
      RECT 47.08 40.05 48.98 41.95 ;
      RECT 12.705 44.05 14.605 45.95 ;
      RECT 47.91 44.05 49.81 45.95 ;
      RECT -0.1 47.9 11.065 54.1 ;
      RECT 16.245 47.9 27.41 54.1 ;
      RECT 29.05 48.05 30.95 49.95 ;
      RECT 42.25 48.05 44.15 49.95 ;
      RECT 12.705 52.05 14.605 53.95 ;
      RECT 43.08 52.05 44.98 53.95 ;
      RECT -0.1 55.9 11.065 62.1 ;
      RECT 16.245 55.9 27.41 62.1 ;
      RECT 29.05 56.05 30.95 57.95 ;
      RECT 37.42 56.05 39.32 57.95 ;
      RECT 12.705 60.05 14.605 61.95 ;
      RECT 38.25 60.05 40.15 61.95 ;
    LAYER TopMetal2 ;
      RECT 4.53 0 40.15 2 ;
      RECT 12.705 4 39.32 6 ;
      RECT 4.53 8 44.98 10 ;
      RECT 12.705 12 44.15 14 ;
      RECT 4.53 16 49.81 18 ;
      RECT 12.705 20 48.98 22 ;
      RECT 4.53 24 34.49 26 ;
      RECT 12.705 28 35.32 30 ;
      RECT 4.53 32 35.32 34 ;
      RECT 12.705 36 34.49 38 ;
      RECT 4.53 40 48.98 42 ;
      RECT 12.705 44 49.81 46 ;
      RECT 4.53 48 44.15 50 ;
      RECT 12.705 52 44.98 54 ;
      RECT 4.53 56 39.32 58 ;
      RECT 12.705 60 40.15 62 ;
  END
END hrm8_cbb

END LIBRARY
