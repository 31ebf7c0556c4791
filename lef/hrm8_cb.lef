# ---------------------------------------------------------------------------
# hrm8_cb.lef  LEF abstract of hrm8_cb
# ---------------------------------------------------------------------------
# Generated from hrm8_cb.gds by python3 scripts/write_lef.py.
# Rebuild it rather than edit it.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hrm8_cb
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN hrm8_cb 0 0 ;
  SIZE 144.92 BY 21.31 ;
  PIN IN0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.45 20.91 1.65 21.31 ;
    END
  END IN0
  PIN IN1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 111.71 20.91 111.91 21.31 ;
    END
  END IN1
  PIN IN2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 75.23 20.91 75.43 21.31 ;
    END
  END IN2
  PIN IN3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 38.75 20.91 38.95 21.31 ;
    END
  END IN3
  PIN IN4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.27 20.91 2.47 21.31 ;
    END
  END IN4
  PIN IN5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 110.89 20.91 111.09 21.31 ;
    END
  END IN5
  PIN IN6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 74.41 20.91 74.61 21.31 ;
    END
  END IN6
  PIN IN7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 37.93 20.91 38.13 21.31 ;
    END
  END IN7
  PIN OUT0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.04 20.91 1.24 21.31 ;
    END
  END OUT0
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 111.3 20.91 111.5 21.31 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 74.82 20.91 75.02 21.31 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 38.34 20.91 38.54 21.31 ;
    END
  END OUT3
  PIN OUT4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.86 20.91 2.06 21.31 ;
    END
  END OUT4
  PIN OUT5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 110.48 20.91 110.68 21.31 ;
    END
  END OUT5
  PIN OUT6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 74 20.91 74.2 21.31 ;
    END
  END OUT6
  PIN OUT7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 37.52 20.91 37.72 21.31 ;
    END
  END OUT7
  PIN VCG
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0 20.41 0.4 20.81 ;
    END
  END VCG
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.03 0.03 144.89 0.33 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.03 0.33 0.33 6.38 ;
      RECT 35.15 0.33 35.45 19.38 ;
      RECT 36.51 0.33 36.81 6.38 ;
      RECT 71.63 0.33 71.93 19.38 ;
      RECT 72.99 0.33 73.29 6.38 ;
      RECT 108.11 0.33 108.41 19.38 ;
      RECT 109.47 0.33 109.77 6.38 ;
      RECT 144.59 0.33 144.89 19.38 ;
      RECT 0.7 0.66 0.86 5.56 ;
      RECT 1.58 0.66 1.74 5.56 ;
      RECT 2.46 0.66 2.62 5.56 ;
      RECT 3.34 0.66 3.5 5.56 ;
      RECT 4.22 0.66 4.38 5.56 ;
      RECT 5.1 0.66 5.26 6.135 ;
      RECT 5.62 0.66 5.78 5.56 ;
      RECT 6.5 0.66 6.66 5.56 ;
      RECT 7.38 0.66 7.54 5.56 ;
      RECT 8.26 0.66 8.42 5.56 ;
      RECT 9.14 0.66 9.3 5.56 ;
      RECT 10.02 0.66 10.18 6.135 ;
      RECT 10.54 0.66 10.7 4.96 ;
      RECT 11.42 0.66 11.58 5.37 ;
      RECT 12.3 0.66 12.46 4.96 ;
      RECT 13.18 0.66 13.34 5.37 ;
      RECT 14.06 0.66 14.22 4.96 ;
      RECT 14.94 0.66 15.1 5.37 ;
      RECT 15.46 0.66 15.62 4.14 ;
      RECT 16.34 0.66 16.5 4.55 ;
      RECT 17.22 0.66 17.38 4.14 ;
      RECT 18.1 0.66 18.26 4.55 ;
      RECT 18.98 0.66 19.14 4.14 ;
      RECT 19.86 0.66 20.02 4.55 ;
      RECT 20.38 0.66 20.54 4.96 ;
      RECT 21.26 0.66 21.42 5.37 ;
      RECT 22.14 0.66 22.3 4.96 ;
      RECT 23.02 0.66 23.18 5.37 ;
      RECT 23.9 0.66 24.06 4.96 ;
      RECT 24.78 0.66 24.94 5.37 ;
      RECT 25.3 0.66 25.46 5.56 ;
      RECT 26.18 0.66 26.34 5.56 ;
      RECT 27.06 0.66 27.22 5.56 ;
      RECT 27.94 0.66 28.1 5.56 ;
      RECT 28.82 0.66 28.98 5.56 ;
      RECT 29.7 0.66 29.86 6.135 ;
      RECT 30.22 0.66 30.38 5.56 ;
      RECT 31.1 0.66 31.26 5.56 ;
      RECT 31.98 0.66 32.14 5.56 ;
      RECT 32.86 0.66 33.02 5.56 ;
      RECT 33.74 0.66 33.9 5.56 ;
      RECT 34.62 0.66 34.78 6.135 ;
      RECT 37.18 0.66 37.34 5.56 ;
      RECT 38.06 0.66 38.22 5.56 ;
      RECT 38.94 0.66 39.1 5.56 ;
      RECT 39.82 0.66 39.98 5.56 ;
      RECT 40.7 0.66 40.86 5.56 ;
      RECT 41.58 0.66 41.74 6.135 ;
      RECT 42.1 0.66 42.26 5.56 ;
      RECT 42.98 0.66 43.14 5.56 ;
      RECT 43.86 0.66 44.02 5.56 ;
      RECT 44.74 0.66 44.9 5.56 ;
      RECT 45.62 0.66 45.78 5.56 ;
      RECT 46.5 0.66 46.66 6.135 ;
      RECT 47.02 0.66 47.18 4.96 ;
      RECT 47.9 0.66 48.06 5.37 ;
      RECT 48.78 0.66 48.94 4.96 ;
      RECT 49.66 0.66 49.82 5.37 ;
      RECT 50.54 0.66 50.7 4.96 ;
      RECT 51.42 0.66 51.58 5.37 ;
      RECT 51.94 0.66 52.1 4.14 ;
      RECT 52.82 0.66 52.98 4.55 ;
      RECT 53.7 0.66 53.86 4.14 ;
      RECT 54.58 0.66 54.74 4.55 ;
      RECT 55.46 0.66 55.62 4.14 ;
      RECT 56.34 0.66 56.5 4.55 ;
      RECT 56.86 0.66 57.02 4.96 ;
      RECT 57.74 0.66 57.9 5.37 ;
      RECT 58.62 0.66 58.78 4.96 ;
      RECT 59.5 0.66 59.66 5.37 ;
      RECT 60.38 0.66 60.54 4.96 ;
      RECT 61.26 0.66 61.42 5.37 ;
      RECT 61.78 0.66 61.94 5.56 ;
      RECT 62.66 0.66 62.82 5.56 ;
      RECT 63.54 0.66 63.7 5.56 ;
      RECT 64.42 0.66 64.58 5.56 ;
      RECT 65.3 0.66 65.46 5.56 ;
      RECT 66.18 0.66 66.34 6.135 ;
      RECT 66.7 0.66 66.86 5.56 ;
      RECT 67.58 0.66 67.74 5.56 ;
      RECT 68.46 0.66 68.62 5.56 ;
      RECT 69.34 0.66 69.5 5.56 ;
      RECT 70.22 0.66 70.38 5.56 ;
      RECT 71.1 0.66 71.26 6.135 ;
      RECT 73.66 0.66 73.82 5.56 ;
      RECT 74.54 0.66 74.7 5.56 ;
      RECT 75.42 0.66 75.58 5.56 ;
      RECT 76.3 0.66 76.46 5.56 ;
      RECT 77.18 0.66 77.34 5.56 ;
      RECT 78.06 0.66 78.22 6.135 ;
      RECT 78.58 0.66 78.74 5.56 ;
      RECT 79.46 0.66 79.62 5.56 ;
      RECT 80.34 0.66 80.5 5.56 ;
      RECT 81.22 0.66 81.38 5.56 ;
      RECT 82.1 0.66 82.26 5.56 ;
      RECT 82.98 0.66 83.14 6.135 ;
      RECT 83.5 0.66 83.66 4.96 ;
      RECT 84.38 0.66 84.54 5.37 ;
      RECT 85.26 0.66 85.42 4.96 ;
      RECT 86.14 0.66 86.3 5.37 ;
      RECT 87.02 0.66 87.18 4.96 ;
      RECT 87.9 0.66 88.06 5.37 ;
      RECT 88.42 0.66 88.58 4.14 ;
      RECT 89.3 0.66 89.46 4.55 ;
      RECT 90.18 0.66 90.34 4.14 ;
      RECT 91.06 0.66 91.22 4.55 ;
      RECT 91.94 0.66 92.1 4.14 ;
      RECT 92.82 0.66 92.98 4.55 ;
      RECT 93.34 0.66 93.5 4.96 ;
      RECT 94.22 0.66 94.38 5.37 ;
      RECT 95.1 0.66 95.26 4.96 ;
      RECT 95.98 0.66 96.14 5.37 ;
      RECT 96.86 0.66 97.02 4.96 ;
      RECT 97.74 0.66 97.9 5.37 ;
      RECT 98.26 0.66 98.42 5.56 ;
      RECT 99.14 0.66 99.3 5.56 ;
      RECT 100.02 0.66 100.18 5.56 ;
      RECT 100.9 0.66 101.06 5.56 ;
      RECT 101.78 0.66 101.94 5.56 ;
      RECT 102.66 0.66 102.82 6.135 ;
      RECT 103.18 0.66 103.34 5.56 ;
      RECT 104.06 0.66 104.22 5.56 ;
      RECT 104.94 0.66 105.1 5.56 ;
      RECT 105.82 0.66 105.98 5.56 ;
      RECT 106.7 0.66 106.86 5.56 ;
      RECT 107.58 0.66 107.74 6.135 ;
      RECT 110.14 0.66 110.3 5.56 ;
      RECT 111.02 0.66 111.18 5.56 ;
      RECT 111.9 0.66 112.06 5.56 ;
      RECT 112.78 0.66 112.94 5.56 ;
      RECT 113.66 0.66 113.82 5.56 ;
      RECT 114.54 0.66 114.7 6.135 ;
      RECT 115.06 0.66 115.22 5.56 ;
      RECT 115.94 0.66 116.1 5.56 ;
      RECT 116.82 0.66 116.98 5.56 ;
      RECT 117.7 0.66 117.86 5.56 ;
      RECT 118.58 0.66 118.74 5.56 ;
      RECT 119.46 0.66 119.62 6.135 ;
      RECT 119.98 0.66 120.14 4.96 ;
      RECT 120.86 0.66 121.02 5.37 ;
      RECT 121.74 0.66 121.9 4.96 ;
      RECT 122.62 0.66 122.78 5.37 ;
      RECT 123.5 0.66 123.66 4.96 ;
      RECT 124.38 0.66 124.54 5.37 ;
      RECT 124.9 0.66 125.06 4.14 ;
      RECT 125.78 0.66 125.94 4.55 ;
      RECT 126.66 0.66 126.82 4.14 ;
      RECT 127.54 0.66 127.7 4.55 ;
      RECT 128.42 0.66 128.58 4.14 ;
      RECT 129.3 0.66 129.46 4.55 ;
      RECT 129.82 0.66 129.98 4.96 ;
      RECT 130.7 0.66 130.86 5.37 ;
      RECT 131.58 0.66 131.74 4.96 ;
      RECT 132.46 0.66 132.62 5.37 ;
      RECT 133.34 0.66 133.5 4.96 ;
      RECT 134.22 0.66 134.38 5.37 ;
      RECT 134.74 0.66 134.9 5.56 ;
      RECT 135.62 0.66 135.78 5.56 ;
      RECT 136.5 0.66 136.66 5.56 ;
      RECT 137.38 0.66 137.54 5.56 ;
      RECT 138.26 0.66 138.42 5.56 ;
      RECT 139.14 0.66 139.3 6.135 ;
      RECT 139.66 0.66 139.82 5.56 ;
      RECT 140.54 0.66 140.7 5.56 ;
      RECT 141.42 0.66 141.58 5.56 ;
      RECT 142.3 0.66 142.46 5.56 ;
      RECT 143.18 0.66 143.34 5.56 ;
      RECT 144.06 0.66 144.22 6.135 ;
      RECT 15.435 4.14 15.645 4.43 ;
      RECT 17.195 4.14 17.405 4.43 ;
      RECT 18.955 4.14 19.165 4.43 ;
      RECT 51.915 4.14 52.125 4.43 ;
      RECT 53.675 4.14 53.885 4.43 ;
      RECT 55.435 4.14 55.645 4.43 ;
      RECT 88.395 4.14 88.605 4.43 ;
      RECT 90.155 4.14 90.365 4.43 ;
      RECT 91.915 4.14 92.125 4.43 ;
      RECT 124.875 4.14 125.085 4.43 ;
      RECT 126.635 4.14 126.845 4.43 ;
      RECT 128.395 4.14 128.605 4.43 ;
      RECT 15.46 4.43 15.62 5.66 ;
      RECT 17.22 4.43 17.38 5.66 ;
      RECT 18.98 4.43 19.14 5.66 ;
      RECT 51.94 4.43 52.1 5.66 ;
      RECT 53.7 4.43 53.86 5.66 ;
      RECT 55.46 4.43 55.62 5.66 ;
      RECT 88.42 4.43 88.58 5.66 ;
      RECT 90.18 4.43 90.34 5.66 ;
      RECT 91.94 4.43 92.1 5.66 ;
      RECT 124.9 4.43 125.06 5.66 ;
      RECT 126.66 4.43 126.82 5.66 ;
      RECT 128.42 4.43 128.58 5.66 ;
      RECT 16.315 4.55 16.525 4.84 ;
      RECT 18.075 4.55 18.285 4.84 ;
      RECT 19.835 4.55 20.045 4.84 ;
      RECT 52.795 4.55 53.005 4.84 ;
      RECT 54.555 4.55 54.765 4.84 ;
      RECT 56.315 4.55 56.525 4.84 ;
      RECT 89.275 4.55 89.485 4.84 ;
      RECT 91.035 4.55 91.245 4.84 ;
      RECT 92.795 4.55 93.005 4.84 ;
      RECT 125.755 4.55 125.965 4.84 ;
      RECT 127.515 4.55 127.725 4.84 ;
      RECT 129.275 4.55 129.485 4.84 ;
      RECT 16.34 4.84 16.5 5.66 ;
      RECT 18.1 4.84 18.26 5.66 ;
      RECT 19.86 4.84 20.02 5.66 ;
      RECT 52.82 4.84 52.98 5.66 ;
      RECT 54.58 4.84 54.74 5.66 ;
      RECT 56.34 4.84 56.5 5.66 ;
      RECT 89.3 4.84 89.46 5.66 ;
      RECT 91.06 4.84 91.22 5.66 ;
      RECT 92.82 4.84 92.98 5.66 ;
      RECT 125.78 4.84 125.94 5.66 ;
      RECT 127.54 4.84 127.7 5.66 ;
      RECT 129.3 4.84 129.46 5.66 ;
      RECT 10.515 4.96 10.725 5.25 ;
      RECT 12.275 4.96 12.485 5.25 ;
      RECT 14.035 4.96 14.245 5.25 ;
      RECT 20.355 4.96 20.565 5.25 ;
      RECT 22.115 4.96 22.325 5.25 ;
      RECT 23.875 4.96 24.085 5.25 ;
      RECT 46.995 4.96 47.205 5.25 ;
      RECT 48.755 4.96 48.965 5.25 ;
      RECT 50.515 4.96 50.725 5.25 ;
      RECT 56.835 4.96 57.045 5.25 ;
      RECT 58.595 4.96 58.805 5.25 ;
      RECT 60.355 4.96 60.565 5.25 ;
      RECT 83.475 4.96 83.685 5.25 ;
      RECT 85.235 4.96 85.445 5.25 ;
      RECT 86.995 4.96 87.205 5.25 ;
      RECT 93.315 4.96 93.525 5.25 ;
      RECT 95.075 4.96 95.285 5.25 ;
      RECT 96.835 4.96 97.045 5.25 ;
      RECT 119.955 4.96 120.165 5.25 ;
      RECT 121.715 4.96 121.925 5.25 ;
      RECT 123.475 4.96 123.685 5.25 ;
      RECT 129.795 4.96 130.005 5.25 ;
      RECT 131.555 4.96 131.765 5.25 ;
      RECT 133.315 4.96 133.525 5.25 ;
      RECT 10.54 5.25 10.7 5.66 ;
      RECT 12.3 5.25 12.46 5.66 ;
      RECT 14.06 5.25 14.22 5.66 ;
      RECT 20.38 5.25 20.54 5.66 ;
      RECT 22.14 5.25 22.3 5.66 ;
      RECT 23.9 5.25 24.06 5.66 ;
      RECT 47.02 5.25 47.18 5.66 ;
      RECT 48.78 5.25 48.94 5.66 ;
      RECT 50.54 5.25 50.7 5.66 ;
      RECT 56.86 5.25 57.02 5.66 ;
      RECT 58.62 5.25 58.78 5.66 ;
      RECT 60.38 5.25 60.54 5.66 ;
      RECT 83.5 5.25 83.66 5.66 ;
      RECT 85.26 5.25 85.42 5.66 ;
      RECT 87.02 5.25 87.18 5.66 ;
      RECT 93.34 5.25 93.5 5.66 ;
      RECT 95.1 5.25 95.26 5.66 ;
      RECT 96.86 5.25 97.02 5.66 ;
      RECT 119.98 5.25 120.14 5.66 ;
      RECT 121.74 5.25 121.9 5.66 ;
      RECT 123.5 5.25 123.66 5.66 ;
      RECT 129.82 5.25 129.98 5.66 ;
      RECT 131.58 5.25 131.74 5.66 ;
      RECT 133.34 5.25 133.5 5.66 ;
      RECT 11.395 5.37 11.605 5.66 ;
      RECT 13.155 5.37 13.365 5.66 ;
      RECT 14.915 5.37 15.125 5.66 ;
      RECT 21.235 5.37 21.445 5.66 ;
      RECT 22.995 5.37 23.205 5.66 ;
      RECT 24.755 5.37 24.965 5.66 ;
      RECT 47.875 5.37 48.085 5.66 ;
      RECT 49.635 5.37 49.845 5.66 ;
      RECT 51.395 5.37 51.605 5.66 ;
      RECT 57.715 5.37 57.925 5.66 ;
      RECT 59.475 5.37 59.685 5.66 ;
      RECT 61.235 5.37 61.445 5.66 ;
      RECT 84.355 5.37 84.565 5.66 ;
      RECT 86.115 5.37 86.325 5.66 ;
      RECT 87.875 5.37 88.085 5.66 ;
      RECT 94.195 5.37 94.405 5.66 ;
      RECT 95.955 5.37 96.165 5.66 ;
      RECT 97.715 5.37 97.925 5.66 ;
      RECT 120.835 5.37 121.045 5.66 ;
      RECT 122.595 5.37 122.805 5.66 ;
      RECT 124.355 5.37 124.565 5.66 ;
      RECT 130.675 5.37 130.885 5.66 ;
      RECT 132.435 5.37 132.645 5.66 ;
      RECT 134.195 5.37 134.405 5.66 ;
      RECT 0.7 5.56 5.1 6.135 ;
      RECT 5.62 5.56 10.02 6.135 ;
      RECT 25.3 5.56 29.7 6.135 ;
      RECT 30.22 5.56 34.62 6.135 ;
      RECT 37.18 5.56 41.58 6.135 ;
      RECT 42.1 5.56 46.5 6.135 ;
      RECT 61.78 5.56 66.18 6.135 ;
      RECT 66.7 5.56 71.1 6.135 ;
      RECT 73.66 5.56 78.06 6.135 ;
      RECT 78.58 5.56 82.98 6.135 ;
      RECT 98.26 5.56 102.66 6.135 ;
      RECT 103.18 5.56 107.58 6.135 ;
      RECT 110.14 5.56 114.54 6.135 ;
      RECT 115.06 5.56 119.46 6.135 ;
      RECT 134.74 5.56 139.14 6.135 ;
      RECT 139.66 5.56 144.06 6.135 ;
      RECT 10.93 5.845 14.71 6.135 ;
      RECT 15.85 5.845 19.63 6.135 ;
      RECT 20.77 5.845 24.55 6.135 ;
      RECT 47.41 5.845 51.19 6.135 ;
      RECT 52.33 5.845 56.11 6.135 ;
      RECT 57.25 5.845 61.03 6.135 ;
      RECT 83.89 5.845 87.67 6.135 ;
      RECT 88.81 5.845 92.59 6.135 ;
      RECT 93.73 5.845 97.51 6.135 ;
      RECT 120.37 5.845 124.15 6.135 ;
      RECT 125.29 5.845 129.07 6.135 ;
      RECT 130.21 5.845 133.99 6.135 ;
      RECT 2.83 6.135 3.13 6.38 ;
      RECT 7.75 6.135 8.05 6.38 ;
      RECT 27.43 6.135 27.73 6.38 ;
      RECT 32.35 6.135 32.65 6.38 ;
      RECT 39.31 6.135 39.61 6.38 ;
      RECT 44.23 6.135 44.53 6.38 ;
      RECT 63.91 6.135 64.21 6.38 ;
      RECT 68.83 6.135 69.13 6.38 ;
      RECT 75.79 6.135 76.09 6.38 ;
      RECT 80.71 6.135 81.01 6.38 ;
      RECT 100.39 6.135 100.69 6.38 ;
      RECT 105.31 6.135 105.61 6.38 ;
      RECT 112.27 6.135 112.57 6.38 ;
      RECT 117.19 6.135 117.49 6.38 ;
      RECT 136.87 6.135 137.17 6.38 ;
      RECT 141.79 6.135 142.09 6.38 ;
      RECT 0.03 6.38 35.15 6.68 ;
      RECT 36.51 6.38 71.63 6.68 ;
      RECT 72.99 6.38 108.11 6.68 ;
      RECT 109.47 6.38 144.59 6.68 ;
      RECT 0.03 6.68 0.33 12.73 ;
      RECT 36.51 6.68 36.81 12.73 ;
      RECT 72.99 6.68 73.29 12.73 ;
      RECT 109.47 6.68 109.77 12.73 ;
      RECT 0.7 7.01 0.86 11.91 ;
      RECT 1.58 7.01 1.74 11.91 ;
      RECT 2.46 7.01 2.62 11.91 ;
      RECT 3.34 7.01 3.5 11.91 ;
      RECT 4.22 7.01 4.38 11.91 ;
      RECT 5.1 7.01 5.26 12.485 ;
      RECT 5.62 7.01 5.78 10.49 ;
      RECT 6.5 7.01 6.66 10.9 ;
      RECT 7.38 7.01 7.54 10.49 ;
      RECT 8.26 7.01 8.42 10.9 ;
      RECT 9.14 7.01 9.3 10.49 ;
      RECT 10.02 7.01 10.18 10.9 ;
      RECT 10.54 7.01 10.7 10.49 ;
      RECT 11.42 7.01 11.58 10.9 ;
      RECT 12.3 7.01 12.46 10.49 ;
      RECT 13.18 7.01 13.34 10.9 ;
      RECT 14.06 7.01 14.22 10.49 ;
      RECT 14.94 7.01 15.1 10.9 ;
      RECT 15.46 7.01 15.62 11.91 ;
      RECT 16.34 7.01 16.5 11.91 ;
      RECT 17.22 7.01 17.38 11.91 ;
      RECT 18.1 7.01 18.26 11.91 ;
      RECT 18.98 7.01 19.14 11.91 ;
      RECT 19.86 7.01 20.02 12.485 ;
      RECT 20.38 7.01 20.54 11.31 ;
      RECT 21.26 7.01 21.42 11.72 ;
      RECT 22.14 7.01 22.3 11.31 ;
      RECT 23.02 7.01 23.18 11.72 ;
      RECT 23.9 7.01 24.06 11.31 ;
      RECT 24.78 7.01 24.94 11.72 ;
      RECT 25.3 7.01 25.46 10.49 ;
      RECT 26.18 7.01 26.34 10.9 ;
      RECT 27.06 7.01 27.22 10.49 ;
      RECT 27.94 7.01 28.1 10.9 ;
      RECT 28.82 7.01 28.98 10.49 ;
      RECT 29.7 7.01 29.86 10.9 ;
      RECT 30.22 7.01 30.38 11.91 ;
      RECT 31.1 7.01 31.26 11.91 ;
      RECT 31.98 7.01 32.14 11.91 ;
      RECT 32.86 7.01 33.02 11.91 ;
      RECT 33.74 7.01 33.9 11.91 ;
      RECT 34.62 7.01 34.78 12.485 ;
      RECT 37.18 7.01 37.34 11.91 ;
      RECT 38.06 7.01 38.22 11.91 ;
      RECT 38.94 7.01 39.1 11.91 ;
      RECT 39.82 7.01 39.98 11.91 ;
      RECT 40.7 7.01 40.86 11.91 ;
      RECT 41.58 7.01 41.74 12.485 ;
      RECT 42.1 7.01 42.26 10.49 ;
      RECT 42.98 7.01 43.14 10.9 ;
      RECT 43.86 7.01 44.02 10.49 ;
      RECT 44.74 7.01 44.9 10.9 ;
      RECT 45.62 7.01 45.78 10.49 ;
      RECT 46.5 7.01 46.66 10.9 ;
      RECT 47.02 7.01 47.18 10.49 ;
      RECT 47.9 7.01 48.06 10.9 ;
      RECT 48.78 7.01 48.94 10.49 ;
      RECT 49.66 7.01 49.82 10.9 ;
      RECT 50.54 7.01 50.7 10.49 ;
      RECT 51.42 7.01 51.58 10.9 ;
      RECT 51.94 7.01 52.1 11.91 ;
      RECT 52.82 7.01 52.98 11.91 ;
      RECT 53.7 7.01 53.86 11.91 ;
      RECT 54.58 7.01 54.74 11.91 ;
      RECT 55.46 7.01 55.62 11.91 ;
      RECT 56.34 7.01 56.5 12.485 ;
      RECT 56.86 7.01 57.02 11.31 ;
      RECT 57.74 7.01 57.9 11.72 ;
      RECT 58.62 7.01 58.78 11.31 ;
      RECT 59.5 7.01 59.66 11.72 ;
      RECT 60.38 7.01 60.54 11.31 ;
      RECT 61.26 7.01 61.42 11.72 ;
      RECT 61.78 7.01 61.94 10.49 ;
      RECT 62.66 7.01 62.82 10.9 ;
      RECT 63.54 7.01 63.7 10.49 ;
      RECT 64.42 7.01 64.58 10.9 ;
      RECT 65.3 7.01 65.46 10.49 ;
      RECT 66.18 7.01 66.34 10.9 ;
      RECT 66.7 7.01 66.86 11.91 ;
      RECT 67.58 7.01 67.74 11.91 ;
      RECT 68.46 7.01 68.62 11.91 ;
      RECT 69.34 7.01 69.5 11.91 ;
      RECT 70.22 7.01 70.38 11.91 ;
      RECT 71.1 7.01 71.26 12.485 ;
      RECT 73.66 7.01 73.82 11.91 ;
      RECT 74.54 7.01 74.7 11.91 ;
      RECT 75.42 7.01 75.58 11.91 ;
      RECT 76.3 7.01 76.46 11.91 ;
      RECT 77.18 7.01 77.34 11.91 ;
      RECT 78.06 7.01 78.22 12.485 ;
      RECT 78.58 7.01 78.74 10.49 ;
      RECT 79.46 7.01 79.62 10.9 ;
      RECT 80.34 7.01 80.5 10.49 ;
      RECT 81.22 7.01 81.38 10.9 ;
      RECT 82.1 7.01 82.26 10.49 ;
      RECT 82.98 7.01 83.14 10.9 ;
      RECT 83.5 7.01 83.66 10.49 ;
      RECT 84.38 7.01 84.54 10.9 ;
      RECT 85.26 7.01 85.42 10.49 ;
      RECT 86.14 7.01 86.3 10.9 ;
      RECT 87.02 7.01 87.18 10.49 ;
      RECT 87.9 7.01 88.06 10.9 ;
      RECT 88.42 7.01 88.58 11.91 ;
      RECT 89.3 7.01 89.46 11.91 ;
      RECT 90.18 7.01 90.34 11.91 ;
      RECT 91.06 7.01 91.22 11.91 ;
      RECT 91.94 7.01 92.1 11.91 ;
      RECT 92.82 7.01 92.98 12.485 ;
      RECT 93.34 7.01 93.5 11.31 ;
      RECT 94.22 7.01 94.38 11.72 ;
      RECT 95.1 7.01 95.26 11.31 ;
      RECT 95.98 7.01 96.14 11.72 ;
      RECT 96.86 7.01 97.02 11.31 ;
      RECT 97.74 7.01 97.9 11.72 ;
      RECT 98.26 7.01 98.42 10.49 ;
      RECT 99.14 7.01 99.3 10.9 ;
      RECT 100.02 7.01 100.18 10.49 ;
      RECT 100.9 7.01 101.06 10.9 ;
      RECT 101.78 7.01 101.94 10.49 ;
      RECT 102.66 7.01 102.82 10.9 ;
      RECT 103.18 7.01 103.34 11.91 ;
      RECT 104.06 7.01 104.22 11.91 ;
      RECT 104.94 7.01 105.1 11.91 ;
      RECT 105.82 7.01 105.98 11.91 ;
      RECT 106.7 7.01 106.86 11.91 ;
      RECT 107.58 7.01 107.74 12.485 ;
      RECT 110.14 7.01 110.3 11.91 ;
      RECT 111.02 7.01 111.18 11.91 ;
      RECT 111.9 7.01 112.06 11.91 ;
      RECT 112.78 7.01 112.94 11.91 ;
      RECT 113.66 7.01 113.82 11.91 ;
      RECT 114.54 7.01 114.7 12.485 ;
      RECT 115.06 7.01 115.22 10.49 ;
      RECT 115.94 7.01 116.1 10.9 ;
      RECT 116.82 7.01 116.98 10.49 ;
      RECT 117.7 7.01 117.86 10.9 ;
      RECT 118.58 7.01 118.74 10.49 ;
      RECT 119.46 7.01 119.62 10.9 ;
      RECT 119.98 7.01 120.14 10.49 ;
      RECT 120.86 7.01 121.02 10.9 ;
      RECT 121.74 7.01 121.9 10.49 ;
      RECT 122.62 7.01 122.78 10.9 ;
      RECT 123.5 7.01 123.66 10.49 ;
      RECT 124.38 7.01 124.54 10.9 ;
      RECT 124.9 7.01 125.06 11.91 ;
      RECT 125.78 7.01 125.94 11.91 ;
      RECT 126.66 7.01 126.82 11.91 ;
      RECT 127.54 7.01 127.7 11.91 ;
      RECT 128.42 7.01 128.58 11.91 ;
      RECT 129.3 7.01 129.46 12.485 ;
      RECT 129.82 7.01 129.98 11.31 ;
      RECT 130.7 7.01 130.86 11.72 ;
      RECT 131.58 7.01 131.74 11.31 ;
      RECT 132.46 7.01 132.62 11.72 ;
      RECT 133.34 7.01 133.5 11.31 ;
      RECT 134.22 7.01 134.38 11.72 ;
      RECT 134.74 7.01 134.9 10.49 ;
      RECT 135.62 7.01 135.78 10.9 ;
      RECT 136.5 7.01 136.66 10.49 ;
      RECT 137.38 7.01 137.54 10.9 ;
      RECT 138.26 7.01 138.42 10.49 ;
      RECT 139.14 7.01 139.3 10.9 ;
      RECT 139.66 7.01 139.82 11.91 ;
      RECT 140.54 7.01 140.7 11.91 ;
      RECT 141.42 7.01 141.58 11.91 ;
      RECT 142.3 7.01 142.46 11.91 ;
      RECT 143.18 7.01 143.34 11.91 ;
      RECT 144.06 7.01 144.22 12.485 ;
      RECT 5.595 10.49 5.805 10.78 ;
      RECT 7.355 10.49 7.565 10.78 ;
      RECT 9.115 10.49 9.325 10.78 ;
      RECT 10.515 10.49 10.725 10.78 ;
      RECT 12.275 10.49 12.485 10.78 ;
      RECT 14.035 10.49 14.245 10.78 ;
      RECT 25.275 10.49 25.485 10.78 ;
      RECT 27.035 10.49 27.245 10.78 ;
      RECT 28.795 10.49 29.005 10.78 ;
      RECT 42.075 10.49 42.285 10.78 ;
      RECT 43.835 10.49 44.045 10.78 ;
      RECT 45.595 10.49 45.805 10.78 ;
      RECT 46.995 10.49 47.205 10.78 ;
      RECT 48.755 10.49 48.965 10.78 ;
      RECT 50.515 10.49 50.725 10.78 ;
      RECT 61.755 10.49 61.965 10.78 ;
      RECT 63.515 10.49 63.725 10.78 ;
      RECT 65.275 10.49 65.485 10.78 ;
      RECT 78.555 10.49 78.765 10.78 ;
      RECT 80.315 10.49 80.525 10.78 ;
      RECT 82.075 10.49 82.285 10.78 ;
      RECT 83.475 10.49 83.685 10.78 ;
      RECT 85.235 10.49 85.445 10.78 ;
      RECT 86.995 10.49 87.205 10.78 ;
      RECT 98.235 10.49 98.445 10.78 ;
      RECT 99.995 10.49 100.205 10.78 ;
      RECT 101.755 10.49 101.965 10.78 ;
      RECT 115.035 10.49 115.245 10.78 ;
      RECT 116.795 10.49 117.005 10.78 ;
      RECT 118.555 10.49 118.765 10.78 ;
      RECT 119.955 10.49 120.165 10.78 ;
      RECT 121.715 10.49 121.925 10.78 ;
      RECT 123.475 10.49 123.685 10.78 ;
      RECT 134.715 10.49 134.925 10.78 ;
      RECT 136.475 10.49 136.685 10.78 ;
      RECT 138.235 10.49 138.445 10.78 ;
      RECT 5.62 10.78 5.78 12.01 ;
      RECT 7.38 10.78 7.54 12.01 ;
      RECT 9.14 10.78 9.3 12.01 ;
      RECT 10.54 10.78 10.7 12.01 ;
      RECT 12.3 10.78 12.46 12.01 ;
      RECT 14.06 10.78 14.22 12.01 ;
      RECT 25.3 10.78 25.46 12.01 ;
      RECT 27.06 10.78 27.22 12.01 ;
      RECT 28.82 10.78 28.98 12.01 ;
      RECT 42.1 10.78 42.26 12.01 ;
      RECT 43.86 10.78 44.02 12.01 ;
      RECT 45.62 10.78 45.78 12.01 ;
      RECT 47.02 10.78 47.18 12.01 ;
      RECT 48.78 10.78 48.94 12.01 ;
      RECT 50.54 10.78 50.7 12.01 ;
      RECT 61.78 10.78 61.94 12.01 ;
      RECT 63.54 10.78 63.7 12.01 ;
      RECT 65.3 10.78 65.46 12.01 ;
      RECT 78.58 10.78 78.74 12.01 ;
      RECT 80.34 10.78 80.5 12.01 ;
      RECT 82.1 10.78 82.26 12.01 ;
      RECT 83.5 10.78 83.66 12.01 ;
      RECT 85.26 10.78 85.42 12.01 ;
      RECT 87.02 10.78 87.18 12.01 ;
      RECT 98.26 10.78 98.42 12.01 ;
      RECT 100.02 10.78 100.18 12.01 ;
      RECT 101.78 10.78 101.94 12.01 ;
      RECT 115.06 10.78 115.22 12.01 ;
      RECT 116.82 10.78 116.98 12.01 ;
      RECT 118.58 10.78 118.74 12.01 ;
      RECT 119.98 10.78 120.14 12.01 ;
      RECT 121.74 10.78 121.9 12.01 ;
      RECT 123.5 10.78 123.66 12.01 ;
      RECT 134.74 10.78 134.9 12.01 ;
      RECT 136.5 10.78 136.66 12.01 ;
      RECT 138.26 10.78 138.42 12.01 ;
      RECT 6.475 10.9 6.685 11.19 ;
      RECT 8.235 10.9 8.445 11.19 ;
      RECT 9.995 10.9 10.205 11.19 ;
      RECT 11.395 10.9 11.605 11.19 ;
      RECT 13.155 10.9 13.365 11.19 ;
      RECT 14.915 10.9 15.125 11.19 ;
      RECT 26.155 10.9 26.365 11.19 ;
      RECT 27.915 10.9 28.125 11.19 ;
      RECT 29.675 10.9 29.885 11.19 ;
      RECT 42.955 10.9 43.165 11.19 ;
      RECT 44.715 10.9 44.925 11.19 ;
      RECT 46.475 10.9 46.685 11.19 ;
      RECT 47.875 10.9 48.085 11.19 ;
      RECT 49.635 10.9 49.845 11.19 ;
      RECT 51.395 10.9 51.605 11.19 ;
      RECT 62.635 10.9 62.845 11.19 ;
      RECT 64.395 10.9 64.605 11.19 ;
      RECT 66.155 10.9 66.365 11.19 ;
      RECT 79.435 10.9 79.645 11.19 ;
      RECT 81.195 10.9 81.405 11.19 ;
      RECT 82.955 10.9 83.165 11.19 ;
      RECT 84.355 10.9 84.565 11.19 ;
      RECT 86.115 10.9 86.325 11.19 ;
      RECT 87.875 10.9 88.085 11.19 ;
      RECT 99.115 10.9 99.325 11.19 ;
      RECT 100.875 10.9 101.085 11.19 ;
      RECT 102.635 10.9 102.845 11.19 ;
      RECT 115.915 10.9 116.125 11.19 ;
      RECT 117.675 10.9 117.885 11.19 ;
      RECT 119.435 10.9 119.645 11.19 ;
      RECT 120.835 10.9 121.045 11.19 ;
      RECT 122.595 10.9 122.805 11.19 ;
      RECT 124.355 10.9 124.565 11.19 ;
      RECT 135.595 10.9 135.805 11.19 ;
      RECT 137.355 10.9 137.565 11.19 ;
      RECT 139.115 10.9 139.325 11.19 ;
      RECT 6.5 11.19 6.66 12.01 ;
      RECT 8.26 11.19 8.42 12.01 ;
      RECT 10.02 11.19 10.18 12.01 ;
      RECT 11.42 11.19 11.58 12.01 ;
      RECT 13.18 11.19 13.34 12.01 ;
      RECT 14.94 11.19 15.1 12.01 ;
      RECT 26.18 11.19 26.34 12.01 ;
      RECT 27.94 11.19 28.1 12.01 ;
      RECT 29.7 11.19 29.86 12.01 ;
      RECT 42.98 11.19 43.14 12.01 ;
      RECT 44.74 11.19 44.9 12.01 ;
      RECT 46.5 11.19 46.66 12.01 ;
      RECT 47.9 11.19 48.06 12.01 ;
      RECT 49.66 11.19 49.82 12.01 ;
      RECT 51.42 11.19 51.58 12.01 ;
      RECT 62.66 11.19 62.82 12.01 ;
      RECT 64.42 11.19 64.58 12.01 ;
      RECT 66.18 11.19 66.34 12.01 ;
      RECT 79.46 11.19 79.62 12.01 ;
      RECT 81.22 11.19 81.38 12.01 ;
      RECT 82.98 11.19 83.14 12.01 ;
      RECT 84.38 11.19 84.54 12.01 ;
      RECT 86.14 11.19 86.3 12.01 ;
      RECT 87.9 11.19 88.06 12.01 ;
      RECT 99.14 11.19 99.3 12.01 ;
      RECT 100.9 11.19 101.06 12.01 ;
      RECT 102.66 11.19 102.82 12.01 ;
      RECT 115.94 11.19 116.1 12.01 ;
      RECT 117.7 11.19 117.86 12.01 ;
      RECT 119.46 11.19 119.62 12.01 ;
      RECT 120.86 11.19 121.02 12.01 ;
      RECT 122.62 11.19 122.78 12.01 ;
      RECT 124.38 11.19 124.54 12.01 ;
      RECT 135.62 11.19 135.78 12.01 ;
      RECT 137.38 11.19 137.54 12.01 ;
      RECT 139.14 11.19 139.3 12.01 ;
      RECT 20.355 11.31 20.565 11.6 ;
      RECT 22.115 11.31 22.325 11.6 ;
      RECT 23.875 11.31 24.085 11.6 ;
      RECT 56.835 11.31 57.045 11.6 ;
      RECT 58.595 11.31 58.805 11.6 ;
      RECT 60.355 11.31 60.565 11.6 ;
      RECT 93.315 11.31 93.525 11.6 ;
      RECT 95.075 11.31 95.285 11.6 ;
      RECT 96.835 11.31 97.045 11.6 ;
      RECT 129.795 11.31 130.005 11.6 ;
      RECT 131.555 11.31 131.765 11.6 ;
      RECT 133.315 11.31 133.525 11.6 ;
      RECT 20.38 11.6 20.54 12.01 ;
      RECT 22.14 11.6 22.3 12.01 ;
      RECT 23.9 11.6 24.06 12.01 ;
      RECT 56.86 11.6 57.02 12.01 ;
      RECT 58.62 11.6 58.78 12.01 ;
      RECT 60.38 11.6 60.54 12.01 ;
      RECT 93.34 11.6 93.5 12.01 ;
      RECT 95.1 11.6 95.26 12.01 ;
      RECT 96.86 11.6 97.02 12.01 ;
      RECT 129.82 11.6 129.98 12.01 ;
      RECT 131.58 11.6 131.74 12.01 ;
      RECT 133.34 11.6 133.5 12.01 ;
      RECT 21.235 11.72 21.445 12.01 ;
      RECT 22.995 11.72 23.205 12.01 ;
      RECT 24.755 11.72 24.965 12.01 ;
      RECT 57.715 11.72 57.925 12.01 ;
      RECT 59.475 11.72 59.685 12.01 ;
      RECT 61.235 11.72 61.445 12.01 ;
      RECT 94.195 11.72 94.405 12.01 ;
      RECT 95.955 11.72 96.165 12.01 ;
      RECT 97.715 11.72 97.925 12.01 ;
      RECT 130.675 11.72 130.885 12.01 ;
      RECT 132.435 11.72 132.645 12.01 ;
      RECT 134.195 11.72 134.405 12.01 ;
      RECT 0.7 11.91 5.1 12.485 ;
      RECT 15.46 11.91 19.86 12.485 ;
      RECT 30.22 11.91 34.62 12.485 ;
      RECT 37.18 11.91 41.58 12.485 ;
      RECT 51.94 11.91 56.34 12.485 ;
      RECT 66.7 11.91 71.1 12.485 ;
      RECT 73.66 11.91 78.06 12.485 ;
      RECT 88.42 11.91 92.82 12.485 ;
      RECT 103.18 11.91 107.58 12.485 ;
      RECT 110.14 11.91 114.54 12.485 ;
      RECT 124.9 11.91 129.3 12.485 ;
      RECT 139.66 11.91 144.06 12.485 ;
      RECT 6.01 12.195 9.79 12.485 ;
      RECT 10.93 12.195 14.71 12.485 ;
      RECT 20.77 12.195 24.55 12.485 ;
      RECT 25.69 12.195 29.47 12.485 ;
      RECT 42.49 12.195 46.27 12.485 ;
      RECT 47.41 12.195 51.19 12.485 ;
      RECT 57.25 12.195 61.03 12.485 ;
      RECT 62.17 12.195 65.95 12.485 ;
      RECT 78.97 12.195 82.75 12.485 ;
      RECT 83.89 12.195 87.67 12.485 ;
      RECT 93.73 12.195 97.51 12.485 ;
      RECT 98.65 12.195 102.43 12.485 ;
      RECT 115.45 12.195 119.23 12.485 ;
      RECT 120.37 12.195 124.15 12.485 ;
      RECT 130.21 12.195 133.99 12.485 ;
      RECT 135.13 12.195 138.91 12.485 ;
      RECT 2.83 12.485 3.13 12.73 ;
      RECT 17.59 12.485 17.89 12.73 ;
      RECT 32.35 12.485 32.65 12.73 ;
      RECT 39.31 12.485 39.61 12.73 ;
      RECT 54.07 12.485 54.37 12.73 ;
      RECT 68.83 12.485 69.13 12.73 ;
      RECT 75.79 12.485 76.09 12.73 ;
      RECT 90.55 12.485 90.85 12.73 ;
      RECT 105.31 12.485 105.61 12.73 ;
      RECT 112.27 12.485 112.57 12.73 ;
      RECT 127.03 12.485 127.33 12.73 ;
      RECT 141.79 12.485 142.09 12.73 ;
      RECT 0.03 12.73 35.15 13.03 ;
      RECT 36.51 12.73 71.63 13.03 ;
      RECT 72.99 12.73 108.11 13.03 ;
      RECT 109.47 12.73 144.59 13.03 ;
      RECT 0.03 13.03 0.33 19.08 ;
      RECT 36.51 13.03 36.81 19.08 ;
      RECT 72.99 13.03 73.29 19.08 ;
      RECT 109.47 13.03 109.77 19.08 ;
      RECT 0.7 13.36 0.86 18.26 ;
      RECT 1.58 13.36 1.74 18.26 ;
      RECT 2.46 13.36 2.62 18.26 ;
      RECT 3.34 13.36 3.5 18.26 ;
      RECT 4.22 13.36 4.38 18.26 ;
      RECT 5.1 13.36 5.26 18.835 ;
      RECT 5.62 13.36 5.78 18.26 ;
      RECT 6.5 13.36 6.66 18.26 ;
      RECT 7.38 13.36 7.54 18.26 ;
      RECT 8.26 13.36 8.42 18.26 ;
      RECT 9.14 13.36 9.3 18.26 ;
      RECT 10.02 13.36 10.18 18.835 ;
      RECT 10.54 13.36 10.7 17.66 ;
      RECT 11.42 13.36 11.58 18.07 ;
      RECT 12.3 13.36 12.46 17.66 ;
      RECT 13.18 13.36 13.34 18.07 ;
      RECT 14.06 13.36 14.22 17.66 ;
      RECT 14.94 13.36 15.1 18.07 ;
      RECT 15.46 13.36 15.62 17.66 ;
      RECT 16.34 13.36 16.5 18.07 ;
      RECT 17.22 13.36 17.38 17.66 ;
      RECT 18.1 13.36 18.26 18.07 ;
      RECT 18.98 13.36 19.14 17.66 ;
      RECT 19.86 13.36 20.02 18.07 ;
      RECT 20.38 13.36 20.54 16.84 ;
      RECT 21.26 13.36 21.42 17.25 ;
      RECT 22.14 13.36 22.3 16.84 ;
      RECT 23.02 13.36 23.18 17.25 ;
      RECT 23.9 13.36 24.06 16.84 ;
      RECT 24.78 13.36 24.94 17.25 ;
      RECT 25.3 13.36 25.46 18.26 ;
      RECT 26.18 13.36 26.34 18.26 ;
      RECT 27.06 13.36 27.22 18.26 ;
      RECT 27.94 13.36 28.1 18.26 ;
      RECT 28.82 13.36 28.98 18.26 ;
      RECT 29.7 13.36 29.86 18.835 ;
      RECT 30.22 13.36 30.38 18.26 ;
      RECT 31.1 13.36 31.26 18.26 ;
      RECT 31.98 13.36 32.14 18.26 ;
      RECT 32.86 13.36 33.02 18.26 ;
      RECT 33.74 13.36 33.9 18.26 ;
      RECT 34.62 13.36 34.78 18.835 ;
      RECT 37.18 13.36 37.34 18.26 ;
      RECT 38.06 13.36 38.22 18.26 ;
      RECT 38.94 13.36 39.1 18.26 ;
      RECT 39.82 13.36 39.98 18.26 ;
      RECT 40.7 13.36 40.86 18.26 ;
      RECT 41.58 13.36 41.74 18.835 ;
      RECT 42.1 13.36 42.26 18.26 ;
      RECT 42.98 13.36 43.14 18.26 ;
      RECT 43.86 13.36 44.02 18.26 ;
      RECT 44.74 13.36 44.9 18.26 ;
      RECT 45.62 13.36 45.78 18.26 ;
      RECT 46.5 13.36 46.66 18.835 ;
      RECT 47.02 13.36 47.18 17.66 ;
      RECT 47.9 13.36 48.06 18.07 ;
      RECT 48.78 13.36 48.94 17.66 ;
      RECT 49.66 13.36 49.82 18.07 ;
      RECT 50.54 13.36 50.7 17.66 ;
      RECT 51.42 13.36 51.58 18.07 ;
      RECT 51.94 13.36 52.1 17.66 ;
      RECT 52.82 13.36 52.98 18.07 ;
      RECT 53.7 13.36 53.86 17.66 ;
      RECT 54.58 13.36 54.74 18.07 ;
      RECT 55.46 13.36 55.62 17.66 ;
      RECT 56.34 13.36 56.5 18.07 ;
      RECT 56.86 13.36 57.02 16.84 ;
      RECT 57.74 13.36 57.9 17.25 ;
      RECT 58.62 13.36 58.78 16.84 ;
      RECT 59.5 13.36 59.66 17.25 ;
      RECT 60.38 13.36 60.54 16.84 ;
      RECT 61.26 13.36 61.42 17.25 ;
      RECT 61.78 13.36 61.94 18.26 ;
      RECT 62.66 13.36 62.82 18.26 ;
      RECT 63.54 13.36 63.7 18.26 ;
      RECT 64.42 13.36 64.58 18.26 ;
      RECT 65.3 13.36 65.46 18.26 ;
      RECT 66.18 13.36 66.34 18.835 ;
      RECT 66.7 13.36 66.86 18.26 ;
      RECT 67.58 13.36 67.74 18.26 ;
      RECT 68.46 13.36 68.62 18.26 ;
      RECT 69.34 13.36 69.5 18.26 ;
      RECT 70.22 13.36 70.38 18.26 ;
      RECT 71.1 13.36 71.26 18.835 ;
      RECT 73.66 13.36 73.82 18.26 ;
      RECT 74.54 13.36 74.7 18.26 ;
      RECT 75.42 13.36 75.58 18.26 ;
      RECT 76.3 13.36 76.46 18.26 ;
      RECT 77.18 13.36 77.34 18.26 ;
      RECT 78.06 13.36 78.22 18.835 ;
      RECT 78.58 13.36 78.74 18.26 ;
      RECT 79.46 13.36 79.62 18.26 ;
      RECT 80.34 13.36 80.5 18.26 ;
      RECT 81.22 13.36 81.38 18.26 ;
      RECT 82.1 13.36 82.26 18.26 ;
      RECT 82.98 13.36 83.14 18.835 ;
      RECT 83.5 13.36 83.66 17.66 ;
      RECT 84.38 13.36 84.54 18.07 ;
      RECT 85.26 13.36 85.42 17.66 ;
      RECT 86.14 13.36 86.3 18.07 ;
      RECT 87.02 13.36 87.18 17.66 ;
      RECT 87.9 13.36 88.06 18.07 ;
      RECT 88.42 13.36 88.58 17.66 ;
      RECT 89.3 13.36 89.46 18.07 ;
      RECT 90.18 13.36 90.34 17.66 ;
      RECT 91.06 13.36 91.22 18.07 ;
      RECT 91.94 13.36 92.1 17.66 ;
      RECT 92.82 13.36 92.98 18.07 ;
      RECT 93.34 13.36 93.5 16.84 ;
      RECT 94.22 13.36 94.38 17.25 ;
      RECT 95.1 13.36 95.26 16.84 ;
      RECT 95.98 13.36 96.14 17.25 ;
      RECT 96.86 13.36 97.02 16.84 ;
      RECT 97.74 13.36 97.9 17.25 ;
      RECT 98.26 13.36 98.42 18.26 ;
      RECT 99.14 13.36 99.3 18.26 ;
      RECT 100.02 13.36 100.18 18.26 ;
      RECT 100.9 13.36 101.06 18.26 ;
      RECT 101.78 13.36 101.94 18.26 ;
      RECT 102.66 13.36 102.82 18.835 ;
      RECT 103.18 13.36 103.34 18.26 ;
      RECT 104.06 13.36 104.22 18.26 ;
      RECT 104.94 13.36 105.1 18.26 ;
      RECT 105.82 13.36 105.98 18.26 ;
      RECT 106.7 13.36 106.86 18.26 ;
      RECT 107.58 13.36 107.74 18.835 ;
      RECT 110.14 13.36 110.3 18.26 ;
      RECT 111.02 13.36 111.18 18.26 ;
      RECT 111.9 13.36 112.06 18.26 ;
      RECT 112.78 13.36 112.94 18.26 ;
      RECT 113.66 13.36 113.82 18.26 ;
      RECT 114.54 13.36 114.7 18.835 ;
      RECT 115.06 13.36 115.22 18.26 ;
      RECT 115.94 13.36 116.1 18.26 ;
      RECT 116.82 13.36 116.98 18.26 ;
      RECT 117.7 13.36 117.86 18.26 ;
      RECT 118.58 13.36 118.74 18.26 ;
      RECT 119.46 13.36 119.62 18.835 ;
      RECT 119.98 13.36 120.14 17.66 ;
      RECT 120.86 13.36 121.02 18.07 ;
      RECT 121.74 13.36 121.9 17.66 ;
      RECT 122.62 13.36 122.78 18.07 ;
      RECT 123.5 13.36 123.66 17.66 ;
      RECT 124.38 13.36 124.54 18.07 ;
      RECT 124.9 13.36 125.06 17.66 ;
      RECT 125.78 13.36 125.94 18.07 ;
      RECT 126.66 13.36 126.82 17.66 ;
      RECT 127.54 13.36 127.7 18.07 ;
      RECT 128.42 13.36 128.58 17.66 ;
      RECT 129.3 13.36 129.46 18.07 ;
      RECT 129.82 13.36 129.98 16.84 ;
      RECT 130.7 13.36 130.86 17.25 ;
      RECT 131.58 13.36 131.74 16.84 ;
      RECT 132.46 13.36 132.62 17.25 ;
      RECT 133.34 13.36 133.5 16.84 ;
      RECT 134.22 13.36 134.38 17.25 ;
      RECT 134.74 13.36 134.9 18.26 ;
      RECT 135.62 13.36 135.78 18.26 ;
      RECT 136.5 13.36 136.66 18.26 ;
      RECT 137.38 13.36 137.54 18.26 ;
      RECT 138.26 13.36 138.42 18.26 ;
      RECT 139.14 13.36 139.3 18.835 ;
      RECT 139.66 13.36 139.82 18.26 ;
      RECT 140.54 13.36 140.7 18.26 ;
      RECT 141.42 13.36 141.58 18.26 ;
      RECT 142.3 13.36 142.46 18.26 ;
      RECT 143.18 13.36 143.34 18.26 ;
      RECT 144.06 13.36 144.22 18.835 ;
      RECT 20.355 16.84 20.565 17.13 ;
      RECT 22.115 16.84 22.325 17.13 ;
      RECT 23.875 16.84 24.085 17.13 ;
      RECT 56.835 16.84 57.045 17.13 ;
      RECT 58.595 16.84 58.805 17.13 ;
      RECT 60.355 16.84 60.565 17.13 ;
      RECT 93.315 16.84 93.525 17.13 ;
      RECT 95.075 16.84 95.285 17.13 ;
      RECT 96.835 16.84 97.045 17.13 ;
      RECT 129.795 16.84 130.005 17.13 ;
      RECT 131.555 16.84 131.765 17.13 ;
      RECT 133.315 16.84 133.525 17.13 ;
      RECT 20.38 17.13 20.54 18.36 ;
      RECT 22.14 17.13 22.3 18.36 ;
      RECT 23.9 17.13 24.06 18.36 ;
      RECT 56.86 17.13 57.02 18.36 ;
      RECT 58.62 17.13 58.78 18.36 ;
      RECT 60.38 17.13 60.54 18.36 ;
      RECT 93.34 17.13 93.5 18.36 ;
      RECT 95.1 17.13 95.26 18.36 ;
      RECT 96.86 17.13 97.02 18.36 ;
      RECT 129.82 17.13 129.98 18.36 ;
      RECT 131.58 17.13 131.74 18.36 ;
      RECT 133.34 17.13 133.5 18.36 ;
      RECT 21.235 17.25 21.445 17.54 ;
      RECT 22.995 17.25 23.205 17.54 ;
      RECT 24.755 17.25 24.965 17.54 ;
      RECT 57.715 17.25 57.925 17.54 ;
      RECT 59.475 17.25 59.685 17.54 ;
      RECT 61.235 17.25 61.445 17.54 ;
      RECT 94.195 17.25 94.405 17.54 ;
      RECT 95.955 17.25 96.165 17.54 ;
      RECT 97.715 17.25 97.925 17.54 ;
      RECT 130.675 17.25 130.885 17.54 ;
      RECT 132.435 17.25 132.645 17.54 ;
      RECT 134.195 17.25 134.405 17.54 ;
      RECT 21.26 17.54 21.42 18.36 ;
      RECT 23.02 17.54 23.18 18.36 ;
      RECT 24.78 17.54 24.94 18.36 ;
      RECT 57.74 17.54 57.9 18.36 ;
      RECT 59.5 17.54 59.66 18.36 ;
      RECT 61.26 17.54 61.42 18.36 ;
      RECT 94.22 17.54 94.38 18.36 ;
      RECT 95.98 17.54 96.14 18.36 ;
      RECT 97.74 17.54 97.9 18.36 ;
      RECT 130.7 17.54 130.86 18.36 ;
      RECT 132.46 17.54 132.62 18.36 ;
      RECT 134.22 17.54 134.38 18.36 ;
      RECT 10.515 17.66 10.725 17.95 ;
      RECT 12.275 17.66 12.485 17.95 ;
      RECT 14.035 17.66 14.245 17.95 ;
      RECT 15.435 17.66 15.645 17.95 ;
      RECT 17.195 17.66 17.405 17.95 ;
      RECT 18.955 17.66 19.165 17.95 ;
      RECT 46.995 17.66 47.205 17.95 ;
      RECT 48.755 17.66 48.965 17.95 ;
      RECT 50.515 17.66 50.725 17.95 ;
      RECT 51.915 17.66 52.125 17.95 ;
      RECT 53.675 17.66 53.885 17.95 ;
      RECT 55.435 17.66 55.645 17.95 ;
      RECT 83.475 17.66 83.685 17.95 ;
      RECT 85.235 17.66 85.445 17.95 ;
      RECT 86.995 17.66 87.205 17.95 ;
      RECT 88.395 17.66 88.605 17.95 ;
      RECT 90.155 17.66 90.365 17.95 ;
      RECT 91.915 17.66 92.125 17.95 ;
      RECT 119.955 17.66 120.165 17.95 ;
      RECT 121.715 17.66 121.925 17.95 ;
      RECT 123.475 17.66 123.685 17.95 ;
      RECT 124.875 17.66 125.085 17.95 ;
      RECT 126.635 17.66 126.845 17.95 ;
      RECT 128.395 17.66 128.605 17.95 ;
      RECT 10.54 17.95 10.7 18.36 ;
      RECT 12.3 17.95 12.46 18.36 ;
      RECT 14.06 17.95 14.22 18.36 ;
      RECT 15.46 17.95 15.62 18.36 ;
      RECT 17.22 17.95 17.38 18.36 ;
      RECT 18.98 17.95 19.14 18.36 ;
      RECT 47.02 17.95 47.18 18.36 ;
      RECT 48.78 17.95 48.94 18.36 ;
      RECT 50.54 17.95 50.7 18.36 ;
      RECT 51.94 17.95 52.1 18.36 ;
      RECT 53.7 17.95 53.86 18.36 ;
      RECT 55.46 17.95 55.62 18.36 ;
      RECT 83.5 17.95 83.66 18.36 ;
      RECT 85.26 17.95 85.42 18.36 ;
      RECT 87.02 17.95 87.18 18.36 ;
      RECT 88.42 17.95 88.58 18.36 ;
      RECT 90.18 17.95 90.34 18.36 ;
      RECT 91.94 17.95 92.1 18.36 ;
      RECT 119.98 17.95 120.14 18.36 ;
      RECT 121.74 17.95 121.9 18.36 ;
      RECT 123.5 17.95 123.66 18.36 ;
      RECT 124.9 17.95 125.06 18.36 ;
      RECT 126.66 17.95 126.82 18.36 ;
      RECT 128.42 17.95 128.58 18.36 ;
      RECT 11.395 18.07 11.605 18.36 ;
      RECT 13.155 18.07 13.365 18.36 ;
      RECT 14.915 18.07 15.125 18.36 ;
      RECT 16.315 18.07 16.525 18.36 ;
      RECT 18.075 18.07 18.285 18.36 ;
      RECT 19.835 18.07 20.045 18.36 ;
      RECT 47.875 18.07 48.085 18.36 ;
      RECT 49.635 18.07 49.845 18.36 ;
      RECT 51.395 18.07 51.605 18.36 ;
      RECT 52.795 18.07 53.005 18.36 ;
      RECT 54.555 18.07 54.765 18.36 ;
      RECT 56.315 18.07 56.525 18.36 ;
      RECT 84.355 18.07 84.565 18.36 ;
      RECT 86.115 18.07 86.325 18.36 ;
      RECT 87.875 18.07 88.085 18.36 ;
      RECT 89.275 18.07 89.485 18.36 ;
      RECT 91.035 18.07 91.245 18.36 ;
      RECT 92.795 18.07 93.005 18.36 ;
      RECT 120.835 18.07 121.045 18.36 ;
      RECT 122.595 18.07 122.805 18.36 ;
      RECT 124.355 18.07 124.565 18.36 ;
      RECT 125.755 18.07 125.965 18.36 ;
      RECT 127.515 18.07 127.725 18.36 ;
      RECT 129.275 18.07 129.485 18.36 ;
      RECT 0.7 18.26 5.1 18.835 ;
      RECT 5.62 18.26 10.02 18.835 ;
      RECT 25.3 18.26 29.7 18.835 ;
      RECT 30.22 18.26 34.62 18.835 ;
      RECT 37.18 18.26 41.58 18.835 ;
      RECT 42.1 18.26 46.5 18.835 ;
      RECT 61.78 18.26 66.18 18.835 ;
      RECT 66.7 18.26 71.1 18.835 ;
      RECT 73.66 18.26 78.06 18.835 ;
      RECT 78.58 18.26 82.98 18.835 ;
      RECT 98.26 18.26 102.66 18.835 ;
      RECT 103.18 18.26 107.58 18.835 ;
      RECT 110.14 18.26 114.54 18.835 ;
      RECT 115.06 18.26 119.46 18.835 ;
      RECT 134.74 18.26 139.14 18.835 ;
      RECT 139.66 18.26 144.06 18.835 ;
      RECT 10.93 18.545 14.71 18.835 ;
      RECT 15.85 18.545 19.63 18.835 ;
      RECT 20.77 18.545 24.55 18.835 ;
      RECT 47.41 18.545 51.19 18.835 ;
      RECT 52.33 18.545 56.11 18.835 ;
      RECT 57.25 18.545 61.03 18.835 ;
      RECT 83.89 18.545 87.67 18.835 ;
      RECT 88.81 18.545 92.59 18.835 ;
      RECT 93.73 18.545 97.51 18.835 ;
      RECT 120.37 18.545 124.15 18.835 ;
      RECT 125.29 18.545 129.07 18.835 ;
      RECT 130.21 18.545 133.99 18.835 ;
      RECT 2.83 18.835 3.13 19.08 ;
      RECT 7.75 18.835 8.05 19.08 ;
      RECT 27.43 18.835 27.73 19.08 ;
      RECT 32.35 18.835 32.65 19.08 ;
      RECT 39.31 18.835 39.61 19.08 ;
      RECT 44.23 18.835 44.53 19.08 ;
      RECT 63.91 18.835 64.21 19.08 ;
      RECT 68.83 18.835 69.13 19.08 ;
      RECT 75.79 18.835 76.09 19.08 ;
      RECT 80.71 18.835 81.01 19.08 ;
      RECT 100.39 18.835 100.69 19.08 ;
      RECT 105.31 18.835 105.61 19.08 ;
      RECT 112.27 18.835 112.57 19.08 ;
      RECT 117.19 18.835 117.49 19.08 ;
      RECT 136.87 18.835 137.17 19.08 ;
      RECT 141.79 18.835 142.09 19.08 ;
      RECT 0.03 19.08 35.15 19.38 ;
      RECT 36.51 19.08 71.63 19.38 ;
      RECT 72.99 19.08 108.11 19.38 ;
      RECT 109.47 19.08 144.59 19.38 ;
    LAYER Metal2 ;
      RECT 0.53 4.185 34.95 4.385 ;
      RECT 37.01 4.185 71.43 4.385 ;
      RECT 73.49 4.185 107.91 4.385 ;
      RECT 109.97 4.185 144.39 4.385 ;
      RECT 0.53 4.595 34.95 4.795 ;
      RECT 37.01 4.595 71.43 4.795 ;
      RECT 73.49 4.595 107.91 4.795 ;
      RECT 109.97 4.595 144.39 4.795 ;
      RECT 0.53 5.005 34.95 5.205 ;
      RECT 37.01 5.005 71.43 5.205 ;
      RECT 73.49 5.005 107.91 5.205 ;
      RECT 109.97 5.005 144.39 5.205 ;
      RECT 0.53 5.415 34.95 5.615 ;
      RECT 37.01 5.415 71.43 5.615 ;
      RECT 73.49 5.415 107.91 5.615 ;
      RECT 109.97 5.415 144.39 5.615 ;
      RECT 0.53 5.89 34.95 6.09 ;
      RECT 37.01 5.89 71.43 6.09 ;
      RECT 73.49 5.89 107.91 6.09 ;
      RECT 109.97 5.89 144.39 6.09 ;
      RECT 0.53 10.535 34.95 10.735 ;
      RECT 37.01 10.535 71.43 10.735 ;
      RECT 73.49 10.535 107.91 10.735 ;
      RECT 109.97 10.535 144.39 10.735 ;
      RECT 0.53 10.945 34.95 11.145 ;
      RECT 37.01 10.945 71.43 11.145 ;
      RECT 73.49 10.945 107.91 11.145 ;
      RECT 109.97 10.945 144.39 11.145 ;
      RECT 0.53 11.355 34.95 11.555 ;
      RECT 37.01 11.355 71.43 11.555 ;
      RECT 73.49 11.355 107.91 11.555 ;
      RECT 109.97 11.355 144.39 11.555 ;
      RECT 0.53 11.765 34.95 11.965 ;
      RECT 37.01 11.765 71.43 11.965 ;
      RECT 73.49 11.765 107.91 11.965 ;
      RECT 109.97 11.765 144.39 11.965 ;
      RECT 0.53 12.24 34.95 12.44 ;
      RECT 37.01 12.24 71.43 12.44 ;
      RECT 73.49 12.24 107.91 12.44 ;
      RECT 109.97 12.24 144.39 12.44 ;
      RECT 0.53 16.885 34.95 17.085 ;
      RECT 37.01 16.885 71.43 17.085 ;
      RECT 73.49 16.885 107.91 17.085 ;
      RECT 109.97 16.885 144.39 17.085 ;
      RECT 0.53 17.295 34.95 17.495 ;
      RECT 37.01 17.295 71.43 17.495 ;
      RECT 73.49 17.295 107.91 17.495 ;
      RECT 109.97 17.295 144.39 17.495 ;
      RECT 0.53 17.705 34.95 17.905 ;
      RECT 37.01 17.705 71.43 17.905 ;
      RECT 73.49 17.705 107.91 17.905 ;
      RECT 109.97 17.705 144.39 17.905 ;
      RECT 0.53 18.115 34.95 18.315 ;
      RECT 37.01 18.115 71.43 18.315 ;
      RECT 73.49 18.115 107.91 18.315 ;
      RECT 109.97 18.115 144.39 18.315 ;
      RECT 0.53 18.59 34.95 18.79 ;
      RECT 37.01 18.59 71.43 18.79 ;
      RECT 73.49 18.59 107.91 18.79 ;
      RECT 109.97 18.59 144.39 18.79 ;
    LAYER Metal3 ;
      RECT 2.27 4.14 2.47 20.91 ;
      RECT 38.75 4.14 38.95 20.91 ;
      RECT 75.23 4.14 75.43 20.91 ;
      RECT 111.71 4.14 111.91 20.91 ;
      RECT 1.86 4.55 2.06 20.91 ;
      RECT 38.34 4.55 38.54 20.91 ;
      RECT 74.82 4.55 75.02 20.91 ;
      RECT 111.3 4.55 111.5 20.91 ;
      RECT 1.45 4.96 1.65 20.91 ;
      RECT 37.93 4.96 38.13 20.91 ;
      RECT 74.41 4.96 74.61 20.91 ;
      RECT 110.89 4.96 111.09 20.91 ;
      RECT 1.04 5.37 1.24 20.91 ;
      RECT 37.52 5.37 37.72 20.91 ;
      RECT 74 5.37 74.2 20.91 ;
      RECT 110.48 5.37 110.68 20.91 ;
      RECT 0.63 5.845 0.83 20.755 ;
      RECT 37.11 5.845 37.31 20.755 ;
      RECT 73.59 5.845 73.79 20.755 ;
      RECT 110.07 5.845 110.27 20.755 ;
    LAYER Metal4 ;
      RECT 0.4 20.41 110.315 20.81 ;
  END
END hrm8_cb

END LIBRARY
