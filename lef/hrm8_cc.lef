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
  ORIGIN 0.6 2.75 ;
  FOREIGN hrm8_cc 0 0 ;
  SIZE 113.725 BY 195.61 ;
  PIN GM1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 86.885 191.86 87.505 192.86 ;
    END
  END GM1
  PIN GM2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 91.715 191.86 92.335 192.86 ;
    END
  END GM2
  PIN GM3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 96.545 191.86 97.165 192.86 ;
    END
  END GM3
  PIN GM5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 101.375 191.86 101.995 192.86 ;
    END
  END GM5
  PIN GM6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 106.205 191.86 106.825 192.86 ;
    END
  END GM6
  PIN GM7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 111.035 191.86 111.655 192.86 ;
    END
  END GM7
  PIN PATH1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 87.715 191.86 88.335 192.86 ;
    END
  END PATH1
  PIN PATH2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 92.545 191.86 93.165 192.86 ;
    END
  END PATH2
  PIN PATH3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 97.375 191.86 97.995 192.86 ;
    END
  END PATH3
  PIN PATH5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 102.205 191.86 102.825 192.86 ;
    END
  END PATH5
  PIN PATH6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 107.035 191.86 107.655 192.86 ;
    END
  END PATH6
  PIN PATH7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 111.865 191.86 112.485 192.86 ;
    END
  END PATH7
  OBS
    LAYER Metal5 ;
      RECT 44.26 -2.06 46.96 0.02 ;
      RECT 68.93 -2.06 71.63 0.02 ;
      RECT 111.865 -2.06 112.485 191.86 ;
      RECT -0.6 -0.6 7.555 29.1 ;
      RECT 11.735 -0.6 19.89 29.1 ;
      RECT 24.07 -0.6 32.225 29.1 ;
      RECT 36.405 -0.6 44.26 29.1 ;
      RECT 48.74 -0.6 56.895 29.1 ;
      RECT 61.075 -0.6 68.93 29.1 ;
      RECT 73.41 -0.6 81.565 29.1 ;
      RECT 44.26 0.02 44.56 29.1 ;
      RECT 68.93 0.02 69.23 29.1 ;
      RECT 91.715 1.94 92.335 191.86 ;
      RECT 106.205 5.94 106.825 191.86 ;
      RECT 101.375 9.94 101.995 191.86 ;
      RECT 111.035 13.94 111.655 191.86 ;
      RECT 7.555 17.94 9.955 18.56 ;
      RECT 56.895 17.94 59.295 18.56 ;
      RECT 92.545 17.94 93.165 191.86 ;
      RECT 19.89 21.94 22.29 22.56 ;
      RECT 81.565 21.94 83.965 22.56 ;
      RECT 107.035 21.94 107.655 191.86 ;
      RECT 32.225 25.94 34.625 26.56 ;
      RECT 102.205 25.94 102.825 191.86 ;
      RECT 81.265 30.88 81.565 70.04 ;
      RECT 81.565 30.88 83.965 40.96 ;
      RECT 44.26 34.88 44.56 70.04 ;
      RECT 44.56 34.88 46.96 40.96 ;
      RECT 31.925 38.88 34.625 40.96 ;
      RECT 68.93 38.88 71.63 40.96 ;
      RECT 87.715 38.88 88.335 191.86 ;
      RECT -0.6 40.34 7.555 70.04 ;
      RECT 11.735 40.34 19.89 70.04 ;
      RECT 24.07 40.34 31.925 70.04 ;
      RECT 36.405 40.34 44.26 70.04 ;
      RECT 48.74 40.34 56.895 70.04 ;
      RECT 61.075 40.34 68.93 70.04 ;
      RECT 73.41 40.34 81.265 70.04 ;
      RECT 31.925 40.96 32.225 70.04 ;
      RECT 68.93 40.96 69.23 70.04 ;
      RECT 96.545 46.88 97.165 191.86 ;
      RECT 86.885 50.88 87.505 191.86 ;
      RECT 7.555 62.88 9.955 63.5 ;
      RECT 19.89 66.88 22.29 67.5 ;
      RECT 56.895 66.88 59.295 67.5 ;
      RECT 97.375 66.88 97.995 191.86 ;
      RECT 68.93 71.82 69.23 110.98 ;
      RECT 69.23 71.82 71.63 81.9 ;
      RECT 56.595 75.82 56.895 110.98 ;
      RECT 56.895 75.82 59.295 81.9 ;
      RECT 31.925 79.82 34.625 81.9 ;
      RECT -0.6 81.28 7.555 110.98 ;
      RECT 11.735 81.28 19.89 110.98 ;
      RECT 24.07 81.28 31.925 110.98 ;
      RECT 48.74 81.28 56.595 110.98 ;
      RECT 61.075 81.28 68.93 110.98 ;
      RECT 73.41 81.28 81.565 110.98 ;
      RECT 31.925 81.9 32.225 110.98 ;
      RECT 7.555 103.82 9.955 104.44 ;
      RECT 81.565 103.82 83.965 104.44 ;
      RECT 19.89 107.82 22.29 108.44 ;
      RECT 56.595 120.76 59.295 122.84 ;
      RECT -0.6 122.22 7.555 151.92 ;
      RECT 11.735 122.22 19.89 151.92 ;
      RECT 24.07 122.22 32.225 151.92 ;
      RECT 36.405 122.22 44.56 151.92 ;
      RECT 48.74 122.22 56.595 151.92 ;
      RECT 61.075 122.22 69.23 151.92 ;
      RECT 73.41 122.22 81.565 151.92 ;
      RECT 56.595 122.84 56.895 151.92 ;
      RECT 7.555 140.76 9.955 141.38 ;
      RECT 19.89 144.76 22.29 145.38 ;
      RECT 44.56 144.76 46.96 145.38 ;
      RECT 32.225 148.76 34.625 149.38 ;
      RECT 69.23 148.76 71.63 149.38 ;
      RECT 81.565 148.76 83.965 149.38 ;
      RECT 56.595 161.7 59.295 163.78 ;
      RECT -0.6 163.16 7.555 192.86 ;
      RECT 11.735 163.16 19.89 192.86 ;
      RECT 24.07 163.16 32.225 192.86 ;
      RECT 36.405 163.16 44.56 192.86 ;
      RECT 48.74 163.16 56.595 192.86 ;
      RECT 61.075 163.16 69.23 192.86 ;
      RECT 73.41 163.16 81.565 192.86 ;
      RECT 56.595 163.78 56.895 192.86 ;
      RECT 7.555 181.7 9.955 182.32 ;
      RECT 44.56 181.7 46.96 182.32 ;
      RECT 19.89 185.7 22.29 186.32 ;
      RECT 69.23 185.7 71.63 186.32 ;
      RECT 32.225 189.7 34.625 190.32 ;
      RECT 81.565 189.7 83.965 190.32 ;
    LAYER TopMetal1 ;
      RECT 45.7 -2.7 47.6 -0.8 ;
      RECT 70.37 -2.7 72.27 -0.8 ;
      RECT 111.225 -2.7 113.125 -0.8 ;
      RECT -0.1 -0.1 7.055 28.6 ;
      RECT 12.235 -0.1 19.39 28.6 ;
      RECT 24.57 -0.1 31.725 28.6 ;
      RECT 36.905 -0.1 44.06 28.6 ;
      RECT 49.24 -0.1 56.395 28.6 ;
      RECT 61.575 -0.1 68.73 28.6 ;
      RECT 73.91 -0.1 81.065 28.6 ;
      RECT 91.075 1.3 92.975 3.2 ;
      RECT 105.565 5.3 107.465 7.2 ;
      RECT 100.735 9.3 102.635 11.2 ;
      RECT 110.395 13.3 112.295 15.2 ;
      RECT 8.695 17.3 10.595 19.2 ;
      RECT 58.035 17.3 59.935 19.2 ;
      RECT 91.905 17.3 93.805 19.2 ;
      RECT 21.03 21.3 22.93 23.2 ;
      RECT 82.705 21.3 84.605 23.2 ;
      RECT 106.395 21.3 108.295 23.2 ;
      RECT 33.365 25.3 35.265 27.2 ;
      RECT 101.565 25.3 103.465 27.2 ;
      RECT 82.705 30.24 84.605 32.14 ;
      RECT 106.395 30.24 108.295 32.14 ;
      RECT 45.7 34.24 47.6 36.14 ;
      RECT 91.905 34.24 93.805 36.14 ;
      RECT 33.365 38.24 35.265 40.14 ;
      RECT 70.37 38.24 72.27 40.14 ;
      RECT 87.075 38.24 88.975 40.14 ;
      RECT -0.1 40.84 7.055 69.54 ;
      RECT 12.235 40.84 19.39 69.54 ;
      RECT 24.57 40.84 31.725 69.54 ;
      RECT 36.905 40.84 44.06 69.54 ;
      RECT 49.24 40.84 56.395 69.54 ;
      RECT 61.575 40.84 68.73 69.54 ;
      RECT 73.91 40.84 81.065 69.54 ;
      RECT 100.735 42.24 102.635 44.14 ;
      RECT 95.905 46.24 97.805 48.14 ;
      RECT 86.245 50.24 88.145 52.14 ;
      RECT 91.075 54.24 92.975 56.14 ;
      RECT 105.565 58.24 107.465 60.14 ;
      RECT 8.695 62.24 10.595 64.14 ;
      RECT 101.565 62.24 103.465 64.14 ;
      RECT 21.03 66.24 22.93 68.14 ;
      RECT 58.035 66.24 59.935 68.14 ;
      RECT 96.735 66.24 98.635 68.14 ;
      RECT 70.37 71.18 72.27 73.08 ;
      RECT 106.395 71.18 108.295 73.08 ;
      RECT 58.035 75.18 59.935 77.08 ;
      RECT 87.075 75.18 88.975 77.08 ;
      RECT 33.365 79.18 35.265 81.08 ;
      RECT 91.905 79.18 93.805 81.08 ;
      RECT -0.1 81.78 7.055 110.48 ;
      RECT 12.235 81.78 19.39 110.48 ;
      RECT 24.57 81.78 31.725 110.48 ;
      RECT 49.24 81.78 56.395 110.48 ;
      RECT 61.575 81.78 68.73 110.48 ;
      RECT 73.91 81.78 81.065 110.48 ;
      RECT 95.905 83.18 97.805 85.08 ;
      RECT 110.395 87.18 112.295 89.08 ;
      RECT 91.075 91.18 92.975 93.08 ;
      RECT 86.245 95.18 88.145 97.08 ;
      RECT 105.565 99.18 107.465 101.08 ;
      RECT 8.695 103.18 10.595 105.08 ;
      RECT 82.705 103.18 84.605 105.08 ;
      RECT 96.735 103.18 98.635 105.08 ;
      RECT 21.03 107.18 22.93 109.08 ;
      RECT 111.225 107.18 113.125 109.08 ;
      RECT 58.035 120.12 59.935 122.02 ;
      RECT 91.905 120.12 93.805 122.02 ;
      RECT -0.1 122.72 7.055 151.42 ;
      RECT 12.235 122.72 19.39 151.42 ;
      RECT 24.57 122.72 31.725 151.42 ;
      RECT 36.905 122.72 44.06 151.42 ;
      RECT 49.24 122.72 56.395 151.42 ;
      RECT 61.575 122.72 68.73 151.42 ;
      RECT 73.91 122.72 81.065 151.42 ;
      RECT 105.565 124.12 107.465 126.02 ;
      RECT 86.245 128.12 88.145 130.02 ;
      RECT 100.735 132.12 102.635 134.02 ;
      RECT 91.075 136.12 92.975 138.02 ;
      RECT 8.695 140.12 10.595 142.02 ;
      RECT 106.395 140.12 108.295 142.02 ;
      RECT 21.03 144.12 22.93 146.02 ;
      RECT 45.7 144.12 47.6 146.02 ;
      RECT 87.075 144.12 88.975 146.02 ;
      RECT 33.365 148.12 35.265 150.02 ;
      RECT 70.37 148.12 72.27 150.02 ;
      RECT 82.705 148.12 84.605 150.02 ;
      RECT 101.565 148.12 103.465 150.02 ;
      RECT 58.035 161.06 59.935 162.96 ;
      RECT 96.735 161.06 98.635 162.96 ;
      RECT -0.1 163.66 7.055 192.36 ;
      RECT 12.235 163.66 19.39 192.36 ;
      RECT 24.57 163.66 31.725 192.36 ;
      RECT 36.905 163.66 44.06 192.36 ;
      RECT 49.24 163.66 56.395 192.36 ;
      RECT 61.575 163.66 68.73 192.36 ;
      RECT 73.91 163.66 81.065 192.36 ;
      RECT 105.565 165.06 107.465 166.96 ;
      RECT 110.395 169.06 112.295 170.96 ;
      RECT 91.075 173.06 92.975 174.96 ;
      RECT 95.905 177.06 97.805 178.96 ;
      RECT 8.695 181.06 10.595 182.96 ;
      RECT 45.7 181.06 47.6 182.96 ;
      RECT 106.395 181.06 108.295 182.96 ;
      RECT 21.03 185.06 22.93 186.96 ;
      RECT 70.37 185.06 72.27 186.96 ;
      RECT 111.225 185.06 113.125 186.96 ;
      RECT 33.365 189.06 35.265 190.96 ;
      RECT 82.705 189.06 84.605 190.96 ;
      RECT 91.905 189.06 93.805 190.96 ;
    LAYER TopMetal2 ;
      RECT 45.7 -2.75 113.125 -0.75 ;
      RECT 2.525 1.25 92.975 3.25 ;
      RECT 14.86 5.25 107.465 7.25 ;
      RECT 27.195 9.25 102.635 11.25 ;
      RECT 39.53 13.25 112.295 15.25 ;
      RECT 8.695 17.25 93.805 19.25 ;
      RECT 21.03 21.25 108.295 23.25 ;
      RECT 33.365 25.25 103.465 27.25 ;
      RECT 82.705 30.19 108.295 32.19 ;
      RECT 45.7 34.19 93.805 36.19 ;
      RECT 33.365 38.19 88.975 40.19 ;
      RECT 2.525 42.19 102.635 44.19 ;
      RECT 14.86 46.19 97.805 48.19 ;
      RECT 27.195 50.19 88.145 52.19 ;
      RECT 39.53 54.19 92.975 56.19 ;
      RECT 76.535 58.19 107.465 60.19 ;
      RECT 8.695 62.19 103.465 64.19 ;
      RECT 21.03 66.19 98.635 68.19 ;
      RECT 70.37 71.13 108.295 73.13 ;
      RECT 58.035 75.13 88.975 77.13 ;
      RECT 33.365 79.13 93.805 81.13 ;
      RECT 2.525 83.13 97.805 85.13 ;
      RECT 14.86 87.13 112.295 89.13 ;
      RECT 27.195 91.13 92.975 93.13 ;
      RECT 51.865 95.13 88.145 97.13 ;
      RECT 64.2 99.13 107.465 101.13 ;
      RECT 8.695 103.13 98.635 105.13 ;
      RECT 21.03 107.13 113.125 109.13 ;
      RECT 58.035 120.07 93.805 122.07 ;
      RECT 2.525 124.07 107.465 126.07 ;
      RECT 14.86 128.07 88.145 130.07 ;
      RECT 27.195 132.07 102.635 134.07 ;
      RECT 51.865 136.07 92.975 138.07 ;
      RECT 8.695 140.07 108.295 142.07 ;
      RECT 21.03 144.07 88.975 146.07 ;
      RECT 33.365 148.07 103.465 150.07 ;
      RECT 58.035 161.01 98.635 163.01 ;
      RECT 2.525 165.01 107.465 167.01 ;
      RECT 14.86 169.01 112.295 171.01 ;
      RECT 27.195 173.01 92.975 175.01 ;
      RECT 51.865 177.01 97.805 179.01 ;
      RECT 8.695 181.01 108.295 183.01 ;
      RECT 21.03 185.01 113.125 187.01 ;
      RECT 33.365 189.01 93.805 191.01 ;
  END
END hrm8_cc

END LIBRARY
