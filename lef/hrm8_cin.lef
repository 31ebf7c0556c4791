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
  ORIGIN 0.6 0.6 ;
  FOREIGN hrm8_cin 0 0 ;
  SIZE 172.02 BY 86.72 ;
  PIN IN0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 154.84 85.12 155.46 86.12 ;
    END
  END IN0
  PIN IN1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 159.67 85.12 160.29 86.12 ;
    END
  END IN1
  PIN IN2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 164.5 85.12 165.12 86.12 ;
    END
  END IN2
  PIN IN3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 169.33 85.12 169.95 86.12 ;
    END
  END IN3
  PIN IN4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 155.67 85.12 156.29 86.12 ;
    END
  END IN4
  PIN IN5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 160.5 85.12 161.12 86.12 ;
    END
  END IN5
  PIN IN6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 165.33 85.12 165.95 86.12 ;
    END
  END IN6
  PIN IN7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 170.16 85.12 170.78 86.12 ;
    END
  END IN7
  OBS
    LAYER Metal5 ;
      RECT -0.6 -0.6 33.795 20.6 ;
      RECT 37.975 -0.6 72.37 20.6 ;
      RECT 76.55 -0.6 110.945 20.6 ;
      RECT 115.125 -0.6 149.52 20.6 ;
      RECT 149.52 1.69 151.92 2.31 ;
      RECT 160.5 1.69 161.12 85.12 ;
      RECT 110.945 5.69 113.345 6.31 ;
      RECT 165.33 5.69 165.95 85.12 ;
      RECT 72.37 9.69 74.77 10.31 ;
      RECT 164.5 9.69 165.12 85.12 ;
      RECT 33.795 13.69 36.195 14.31 ;
      RECT 159.67 13.69 160.29 85.12 ;
      RECT -0.6 21.24 33.795 42.44 ;
      RECT 37.975 21.24 72.37 42.44 ;
      RECT 76.55 21.24 110.945 42.44 ;
      RECT 115.125 21.24 149.52 42.44 ;
      RECT 149.52 23.53 151.92 24.15 ;
      RECT 170.16 23.53 170.78 85.12 ;
      RECT 110.945 27.53 113.345 28.15 ;
      RECT 154.84 27.53 155.46 85.12 ;
      RECT 72.37 31.53 74.77 32.15 ;
      RECT 155.67 31.53 156.29 85.12 ;
      RECT 33.795 35.53 36.195 36.15 ;
      RECT 169.33 35.53 169.95 85.12 ;
      RECT -0.6 43.08 33.795 64.28 ;
      RECT 37.975 43.08 72.37 64.28 ;
      RECT 76.55 43.08 110.945 64.28 ;
      RECT 115.125 43.08 149.52 64.28 ;
      RECT 149.52 45.37 151.92 45.99 ;
      RECT 110.945 49.37 113.345 49.99 ;
      RECT 72.37 53.37 74.77 53.99 ;
      RECT 33.795 57.37 36.195 57.99 ;
      RECT -0.6 64.92 33.795 86.12 ;
      RECT 37.975 64.92 72.37 86.12 ;
      RECT 76.55 64.92 110.945 86.12 ;
      RECT 115.125 64.92 149.52 86.12 ;
      RECT 149.52 67.21 151.92 67.83 ;
      RECT 110.945 71.21 113.345 71.83 ;
      RECT 72.37 75.21 74.77 75.83 ;
      RECT 33.795 79.21 36.195 79.83 ;
    LAYER TopMetal1 ;
      RECT -0.1 -0.1 33.295 20.1 ;
      RECT 38.475 -0.1 71.87 20.1 ;
      RECT 77.05 -0.1 110.445 20.1 ;
      RECT 115.625 -0.1 149.02 20.1 ;
      RECT 150.66 1.05 152.56 2.95 ;
      RECT 159.86 1.05 161.76 2.95 ;
      RECT 112.085 5.05 113.985 6.95 ;
      RECT 164.69 5.05 166.59 6.95 ;
      RECT 73.51 9.05 75.41 10.95 ;
      RECT 163.86 9.05 165.76 10.95 ;
      RECT 34.935 13.05 36.835 14.95 ;
      RECT 159.03 13.05 160.93 14.95 ;
      RECT -0.1 21.74 33.295 41.94 ;
      RECT 38.475 21.74 71.87 41.94 ;
      RECT 77.05 21.74 110.445 41.94 ;
      RECT 115.625 21.74 149.02 41.94 ;
      RECT 150.66 22.89 152.56 24.79 ;
      RECT 169.52 22.89 171.42 24.79 ;
      RECT 112.085 26.89 113.985 28.79 ;
      RECT 154.2 26.89 156.1 28.79 ;
      RECT 73.51 30.89 75.41 32.79 ;
      RECT 155.03 30.89 156.93 32.79 ;
      RECT 34.935 34.89 36.835 36.79 ;
      RECT 168.69 34.89 170.59 36.79 ;
      RECT -0.1 43.58 33.295 63.78 ;
      RECT 38.475 43.58 71.87 63.78 ;
      RECT 77.05 43.58 110.445 63.78 ;
      RECT 115.625 43.58 149.02 63.78 ;
      RECT 150.66 44.73 152.56 46.63 ;
      RECT 168.69 44.73 170.59 46.63 ;
      RECT 112.085 48.73 113.985 50.63 ;
      RECT 155.03 48.73 156.93 50.63 ;
      RECT 73.51 52.73 75.41 54.63 ;
      RECT 154.2 52.73 156.1 54.63 ;
      RECT 34.935 56.73 36.835 58.63 ;
      RECT 169.52 56.73 171.42 58.63 ;
      RECT -0.1 65.42 33.295 85.62 ;
      RECT 38.475 65.42 71.87 85.62 ;
      RECT 77.05 65.42 110.445 85.62 ;
      RECT 115.625 65.42 149.02 85.62 ;
      RECT 150.66 66.57 152.56 68.47 ;
      RECT 159.03 66.57 160.93 68.47 ;
      RECT 112.085 70.57 113.985 72.47 ;
      RECT 163.86 70.57 165.76 72.47 ;
      RECT 73.51 74.57 75.41 76.47 ;
      RECT 164.69 74.57 166.59 76.47 ;
      RECT 34.935 78.57 36.835 80.47 ;
      RECT 159.86 78.57 161.76 80.47 ;
    LAYER TopMetal2 ;
      RECT 15.645 1 161.76 3 ;
      RECT 54.22 5 166.59 7 ;
      RECT 73.51 9 165.76 11 ;
      RECT 34.935 13 160.93 15 ;
      RECT 15.645 22.84 171.42 24.84 ;
      RECT 54.22 26.84 156.1 28.84 ;
      RECT 73.51 30.84 156.93 32.84 ;
      RECT 34.935 34.84 170.59 36.84 ;
      RECT 15.645 44.68 170.59 46.68 ;
      RECT 54.22 48.68 156.93 50.68 ;
      RECT 73.51 52.68 156.1 54.68 ;
      RECT 34.935 56.68 171.42 58.68 ;
      RECT 15.645 66.52 160.93 68.52 ;
      RECT 54.22 70.52 165.76 72.52 ;
      RECT 73.51 74.52 166.59 76.52 ;
      RECT 34.935 78.52 161.76 80.52 ;
  END
END hrm8_cin

END LIBRARY
