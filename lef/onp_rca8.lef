# Written by onpitch lef (make views) from the cell's GDS and schematic.

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO onp_rca8
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN onp_rca8 0 0 ;
  SIZE 88.32 BY 3.78 ;
  SYMMETRY X Y ;
  PIN A[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.98 0 4.18 3.78 ;
    END
  END A[0]
  PIN A[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.54 0 14.74 3.78 ;
    END
  END A[1]
  PIN A[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 25.1 0 25.3 3.78 ;
    END
  END A[2]
  PIN A[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 35.66 0 35.86 3.78 ;
    END
  END A[3]
  PIN A[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 46.22 0 46.42 3.78 ;
    END
  END A[4]
  PIN A[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.78 0 56.98 3.78 ;
    END
  END A[5]
  PIN A[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 67.34 0 67.54 3.78 ;
    END
  END A[6]
  PIN A[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 77.9 0 78.1 3.78 ;
    END
  END A[7]
  PIN B[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.86 0 7.06 3.78 ;
    END
  END B[0]
  PIN B[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.42 0 17.62 3.78 ;
    END
  END B[1]
  PIN B[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.98 0 28.18 3.78 ;
    END
  END B[2]
  PIN B[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 38.54 0 38.74 3.78 ;
    END
  END B[3]
  PIN B[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.1 0 49.3 3.78 ;
    END
  END B[4]
  PIN B[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 59.66 0 59.86 3.78 ;
    END
  END B[5]
  PIN B[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 70.22 0 70.42 3.78 ;
    END
  END B[6]
  PIN B[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 80.78 0 80.98 3.78 ;
    END
  END B[7]
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 2 0.96 2.2 ;
    END
  END CI
  PIN S[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.74 0 9.94 1.89 ;
    END
  END S[0]
  PIN S[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.3 0 20.5 1.89 ;
    END
  END S[1]
  PIN S[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.86 0 31.06 1.89 ;
    END
  END S[2]
  PIN S[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 41.42 0 41.62 1.89 ;
    END
  END S[3]
  PIN S[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 51.98 0 52.18 1.89 ;
    END
  END S[4]
  PIN S[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 62.54 0 62.74 1.89 ;
    END
  END S[5]
  PIN S[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 73.1 0 73.3 1.89 ;
    END
  END S[6]
  PIN S[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 83.66 0 83.86 1.89 ;
    END
  END S[7]
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 87.36 2 88.32 2.2 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
        RECT 86.4 3.56 88.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 86.4 -0.22 88.32 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.37 0.22 0.53 1.25 ;
      RECT 0.555 1.6 1.365 1.86 ;
      RECT 0.625 1.86 0.785 3.56 ;
      RECT 0.88 0.22 1.04 1.25 ;
      RECT 1.135 1.86 1.295 3.56 ;
      RECT 1.39 0.22 1.55 1.25 ;
      RECT 1.92 -0.22 86.4 0.22 ;
      RECT 1.92 3.56 86.4 4 ;
      RECT 2.375 1.56 8.305 1.77 ;
      RECT 2.94 0.78 3.1 1.22 ;
      RECT 2.94 1.22 3.96 1.38 ;
      RECT 2.94 2.34 3.96 2.5 ;
      RECT 2.94 2.5 3.1 2.94 ;
      RECT 3.145 1.95 4.225 2.16 ;
      RECT 3.45 0.22 3.61 1.04 ;
      RECT 3.45 2.68 3.61 3.56 ;
      RECT 3.96 0.78 4.12 1.38 ;
      RECT 3.96 2.34 4.12 2.94 ;
      RECT 4.405 0.695 4.695 1.015 ;
      RECT 4.405 1.95 9.265 2.16 ;
      RECT 4.405 2.705 4.695 3.025 ;
      RECT 4.47 1.015 4.63 1.04 ;
      RECT 4.47 2.68 4.63 2.705 ;
      RECT 5.29 0.22 5.45 1.04 ;
      RECT 5.29 2.68 5.45 3.56 ;
      RECT 5.985 3.18 6.815 3.34 ;
      RECT 6.815 3.155 7.105 3.365 ;
      RECT 6.82 0.78 7.49 1.04 ;
      RECT 6.82 2.68 7.49 2.94 ;
      RECT 7.49 0.805 7.555 1.015 ;
      RECT 7.49 2.705 7.555 2.915 ;
      RECT 7.84 0.78 8 1.22 ;
      RECT 7.84 1.22 8.86 1.38 ;
      RECT 7.84 2.34 8.86 2.5 ;
      RECT 7.84 2.5 8 2.94 ;
      RECT 8.35 0.22 8.51 1.04 ;
      RECT 8.35 2.68 8.51 3.56 ;
      RECT 8.86 0.78 9.02 1.38 ;
      RECT 8.86 2.34 9.02 2.94 ;
      RECT 9.37 0.22 9.53 1.04 ;
      RECT 9.37 2.68 9.53 3.56 ;
      RECT 9.695 1.395 9.88 1.605 ;
      RECT 9.77 3.155 10.06 3.365 ;
      RECT 9.88 0.78 10.04 2.94 ;
      RECT 10.06 3.18 10.345 3.34 ;
      RECT 10.53 0.22 10.69 1.04 ;
      RECT 10.53 2.68 10.69 3.56 ;
      RECT 10.93 3.155 11.22 3.365 ;
      RECT 11.04 0.78 11.2 2.94 ;
      RECT 11.2 1.56 11.965 1.77 ;
      RECT 11.22 3.18 11.505 3.34 ;
      RECT 11.69 0.22 11.85 1.04 ;
      RECT 11.69 2.68 11.85 3.56 ;
      RECT 12.935 1.56 18.865 1.77 ;
      RECT 13.5 0.78 13.66 1.22 ;
      RECT 13.5 1.22 14.52 1.38 ;
      RECT 13.5 2.34 14.52 2.5 ;
      RECT 13.5 2.5 13.66 2.94 ;
      RECT 13.705 1.95 14.785 2.16 ;
      RECT 14.01 0.22 14.17 1.04 ;
      RECT 14.01 2.68 14.17 3.56 ;
      RECT 14.52 0.78 14.68 1.38 ;
      RECT 14.52 2.34 14.68 2.94 ;
      RECT 14.965 0.695 15.255 1.015 ;
      RECT 14.965 1.95 19.825 2.16 ;
      RECT 14.965 2.705 15.255 3.025 ;
      RECT 15.03 1.015 15.19 1.04 ;
      RECT 15.03 2.68 15.19 2.705 ;
      RECT 15.85 0.22 16.01 1.04 ;
      RECT 15.85 2.68 16.01 3.56 ;
      RECT 16.545 3.18 17.375 3.34 ;
      RECT 17.375 3.155 17.665 3.365 ;
      RECT 17.38 0.78 18.05 1.04 ;
      RECT 17.38 2.68 18.05 2.94 ;
      RECT 18.05 0.805 18.115 1.015 ;
      RECT 18.05 2.705 18.115 2.915 ;
      RECT 18.4 0.78 18.56 1.22 ;
      RECT 18.4 1.22 19.42 1.38 ;
      RECT 18.4 2.34 19.42 2.5 ;
      RECT 18.4 2.5 18.56 2.94 ;
      RECT 18.91 0.22 19.07 1.04 ;
      RECT 18.91 2.68 19.07 3.56 ;
      RECT 19.42 0.78 19.58 1.38 ;
      RECT 19.42 2.34 19.58 2.94 ;
      RECT 19.93 0.22 20.09 1.04 ;
      RECT 19.93 2.68 20.09 3.56 ;
      RECT 20.255 1.395 20.44 1.605 ;
      RECT 20.33 3.155 20.62 3.365 ;
      RECT 20.44 0.78 20.6 2.94 ;
      RECT 20.62 3.18 20.905 3.34 ;
      RECT 21.09 0.22 21.25 1.04 ;
      RECT 21.09 2.68 21.25 3.56 ;
      RECT 21.49 3.155 21.78 3.365 ;
      RECT 21.6 0.78 21.76 2.94 ;
      RECT 21.76 1.56 22.525 1.77 ;
      RECT 21.78 3.18 22.065 3.34 ;
      RECT 22.25 0.22 22.41 1.04 ;
      RECT 22.25 2.68 22.41 3.56 ;
      RECT 23.495 1.56 29.425 1.77 ;
      RECT 24.06 0.78 24.22 1.22 ;
      RECT 24.06 1.22 25.08 1.38 ;
      RECT 24.06 2.34 25.08 2.5 ;
      RECT 24.06 2.5 24.22 2.94 ;
      RECT 24.265 1.95 25.345 2.16 ;
      RECT 24.57 0.22 24.73 1.04 ;
      RECT 24.57 2.68 24.73 3.56 ;
      RECT 25.08 0.78 25.24 1.38 ;
      RECT 25.08 2.34 25.24 2.94 ;
      RECT 25.525 0.695 25.815 1.015 ;
      RECT 25.525 1.95 30.385 2.16 ;
      RECT 25.525 2.705 25.815 3.025 ;
      RECT 25.59 1.015 25.75 1.04 ;
      RECT 25.59 2.68 25.75 2.705 ;
      RECT 26.41 0.22 26.57 1.04 ;
      RECT 26.41 2.68 26.57 3.56 ;
      RECT 27.105 3.18 27.935 3.34 ;
      RECT 27.935 3.155 28.225 3.365 ;
      RECT 27.94 0.78 28.61 1.04 ;
      RECT 27.94 2.68 28.61 2.94 ;
      RECT 28.61 0.805 28.675 1.015 ;
      RECT 28.61 2.705 28.675 2.915 ;
      RECT 28.96 0.78 29.12 1.22 ;
      RECT 28.96 1.22 29.98 1.38 ;
      RECT 28.96 2.34 29.98 2.5 ;
      RECT 28.96 2.5 29.12 2.94 ;
      RECT 29.47 0.22 29.63 1.04 ;
      RECT 29.47 2.68 29.63 3.56 ;
      RECT 29.98 0.78 30.14 1.38 ;
      RECT 29.98 2.34 30.14 2.94 ;
      RECT 30.49 0.22 30.65 1.04 ;
      RECT 30.49 2.68 30.65 3.56 ;
      RECT 30.815 1.395 31 1.605 ;
      RECT 30.89 3.155 31.18 3.365 ;
      RECT 31 0.78 31.16 2.94 ;
      RECT 31.18 3.18 31.465 3.34 ;
      RECT 31.65 0.22 31.81 1.04 ;
      RECT 31.65 2.68 31.81 3.56 ;
      RECT 32.05 3.155 32.34 3.365 ;
      RECT 32.16 0.78 32.32 2.94 ;
      RECT 32.32 1.56 33.085 1.77 ;
      RECT 32.34 3.18 32.625 3.34 ;
      RECT 32.81 0.22 32.97 1.04 ;
      RECT 32.81 2.68 32.97 3.56 ;
      RECT 34.055 1.56 39.985 1.77 ;
      RECT 34.62 0.78 34.78 1.22 ;
      RECT 34.62 1.22 35.64 1.38 ;
      RECT 34.62 2.34 35.64 2.5 ;
      RECT 34.62 2.5 34.78 2.94 ;
      RECT 34.825 1.95 35.905 2.16 ;
      RECT 35.13 0.22 35.29 1.04 ;
      RECT 35.13 2.68 35.29 3.56 ;
      RECT 35.64 0.78 35.8 1.38 ;
      RECT 35.64 2.34 35.8 2.94 ;
      RECT 36.085 0.695 36.375 1.015 ;
      RECT 36.085 1.95 40.945 2.16 ;
      RECT 36.085 2.705 36.375 3.025 ;
      RECT 36.15 1.015 36.31 1.04 ;
      RECT 36.15 2.68 36.31 2.705 ;
      RECT 36.97 0.22 37.13 1.04 ;
      RECT 36.97 2.68 37.13 3.56 ;
      RECT 37.665 3.18 38.495 3.34 ;
      RECT 38.495 3.155 38.785 3.365 ;
      RECT 38.5 0.78 39.17 1.04 ;
      RECT 38.5 2.68 39.17 2.94 ;
      RECT 39.17 0.805 39.235 1.015 ;
      RECT 39.17 2.705 39.235 2.915 ;
      RECT 39.52 0.78 39.68 1.22 ;
      RECT 39.52 1.22 40.54 1.38 ;
      RECT 39.52 2.34 40.54 2.5 ;
      RECT 39.52 2.5 39.68 2.94 ;
      RECT 40.03 0.22 40.19 1.04 ;
      RECT 40.03 2.68 40.19 3.56 ;
      RECT 40.54 0.78 40.7 1.38 ;
      RECT 40.54 2.34 40.7 2.94 ;
      RECT 41.05 0.22 41.21 1.04 ;
      RECT 41.05 2.68 41.21 3.56 ;
      RECT 41.375 1.395 41.56 1.605 ;
      RECT 41.45 3.155 41.74 3.365 ;
      RECT 41.56 0.78 41.72 2.94 ;
      RECT 41.74 3.18 42.025 3.34 ;
      RECT 42.21 0.22 42.37 1.04 ;
      RECT 42.21 2.68 42.37 3.56 ;
      RECT 42.61 3.155 42.9 3.365 ;
      RECT 42.72 0.78 42.88 2.94 ;
      RECT 42.88 1.56 43.645 1.77 ;
      RECT 42.9 3.18 43.185 3.34 ;
      RECT 43.37 0.22 43.53 1.04 ;
      RECT 43.37 2.68 43.53 3.56 ;
      RECT 44.615 1.56 50.545 1.77 ;
      RECT 45.18 0.78 45.34 1.22 ;
      RECT 45.18 1.22 46.2 1.38 ;
      RECT 45.18 2.34 46.2 2.5 ;
      RECT 45.18 2.5 45.34 2.94 ;
      RECT 45.385 1.95 46.465 2.16 ;
      RECT 45.69 0.22 45.85 1.04 ;
      RECT 45.69 2.68 45.85 3.56 ;
      RECT 46.2 0.78 46.36 1.38 ;
      RECT 46.2 2.34 46.36 2.94 ;
      RECT 46.645 0.695 46.935 1.015 ;
      RECT 46.645 1.95 51.505 2.16 ;
      RECT 46.645 2.705 46.935 3.025 ;
      RECT 46.71 1.015 46.87 1.04 ;
      RECT 46.71 2.68 46.87 2.705 ;
      RECT 47.53 0.22 47.69 1.04 ;
      RECT 47.53 2.68 47.69 3.56 ;
      RECT 48.225 3.18 49.055 3.34 ;
      RECT 49.055 3.155 49.345 3.365 ;
      RECT 49.06 0.78 49.73 1.04 ;
      RECT 49.06 2.68 49.73 2.94 ;
      RECT 49.73 0.805 49.795 1.015 ;
      RECT 49.73 2.705 49.795 2.915 ;
      RECT 50.08 0.78 50.24 1.22 ;
      RECT 50.08 1.22 51.1 1.38 ;
      RECT 50.08 2.34 51.1 2.5 ;
      RECT 50.08 2.5 50.24 2.94 ;
      RECT 50.59 0.22 50.75 1.04 ;
      RECT 50.59 2.68 50.75 3.56 ;
      RECT 51.1 0.78 51.26 1.38 ;
      RECT 51.1 2.34 51.26 2.94 ;
      RECT 51.61 0.22 51.77 1.04 ;
      RECT 51.61 2.68 51.77 3.56 ;
      RECT 51.935 1.395 52.12 1.605 ;
      RECT 52.01 3.155 52.3 3.365 ;
      RECT 52.12 0.78 52.28 2.94 ;
      RECT 52.3 3.18 52.585 3.34 ;
      RECT 52.77 0.22 52.93 1.04 ;
      RECT 52.77 2.68 52.93 3.56 ;
      RECT 53.17 3.155 53.46 3.365 ;
      RECT 53.28 0.78 53.44 2.94 ;
      RECT 53.44 1.56 54.205 1.77 ;
      RECT 53.46 3.18 53.745 3.34 ;
      RECT 53.93 0.22 54.09 1.04 ;
      RECT 53.93 2.68 54.09 3.56 ;
      RECT 55.175 1.56 61.105 1.77 ;
      RECT 55.74 0.78 55.9 1.22 ;
      RECT 55.74 1.22 56.76 1.38 ;
      RECT 55.74 2.34 56.76 2.5 ;
      RECT 55.74 2.5 55.9 2.94 ;
      RECT 55.945 1.95 57.025 2.16 ;
      RECT 56.25 0.22 56.41 1.04 ;
      RECT 56.25 2.68 56.41 3.56 ;
      RECT 56.76 0.78 56.92 1.38 ;
      RECT 56.76 2.34 56.92 2.94 ;
      RECT 57.205 0.695 57.495 1.015 ;
      RECT 57.205 1.95 62.065 2.16 ;
      RECT 57.205 2.705 57.495 3.025 ;
      RECT 57.27 1.015 57.43 1.04 ;
      RECT 57.27 2.68 57.43 2.705 ;
      RECT 58.09 0.22 58.25 1.04 ;
      RECT 58.09 2.68 58.25 3.56 ;
      RECT 58.785 3.18 59.615 3.34 ;
      RECT 59.615 3.155 59.905 3.365 ;
      RECT 59.62 0.78 60.29 1.04 ;
      RECT 59.62 2.68 60.29 2.94 ;
      RECT 60.29 0.805 60.355 1.015 ;
      RECT 60.29 2.705 60.355 2.915 ;
      RECT 60.64 0.78 60.8 1.22 ;
      RECT 60.64 1.22 61.66 1.38 ;
      RECT 60.64 2.34 61.66 2.5 ;
      RECT 60.64 2.5 60.8 2.94 ;
      RECT 61.15 0.22 61.31 1.04 ;
      RECT 61.15 2.68 61.31 3.56 ;
      RECT 61.66 0.78 61.82 1.38 ;
      RECT 61.66 2.34 61.82 2.94 ;
      RECT 62.17 0.22 62.33 1.04 ;
      RECT 62.17 2.68 62.33 3.56 ;
      RECT 62.495 1.395 62.68 1.605 ;
      RECT 62.57 3.155 62.86 3.365 ;
      RECT 62.68 0.78 62.84 2.94 ;
      RECT 62.86 3.18 63.145 3.34 ;
      RECT 63.33 0.22 63.49 1.04 ;
      RECT 63.33 2.68 63.49 3.56 ;
      RECT 63.73 3.155 64.02 3.365 ;
      RECT 63.84 0.78 64 2.94 ;
      RECT 64 1.56 64.765 1.77 ;
      RECT 64.02 3.18 64.305 3.34 ;
      RECT 64.49 0.22 64.65 1.04 ;
      RECT 64.49 2.68 64.65 3.56 ;
      RECT 65.735 1.56 71.665 1.77 ;
      RECT 66.3 0.78 66.46 1.22 ;
      RECT 66.3 1.22 67.32 1.38 ;
      RECT 66.3 2.34 67.32 2.5 ;
      RECT 66.3 2.5 66.46 2.94 ;
      RECT 66.505 1.95 67.585 2.16 ;
      RECT 66.81 0.22 66.97 1.04 ;
      RECT 66.81 2.68 66.97 3.56 ;
      RECT 67.32 0.78 67.48 1.38 ;
      RECT 67.32 2.34 67.48 2.94 ;
      RECT 67.765 0.695 68.055 1.015 ;
      RECT 67.765 1.95 72.625 2.16 ;
      RECT 67.765 2.705 68.055 3.025 ;
      RECT 67.83 1.015 67.99 1.04 ;
      RECT 67.83 2.68 67.99 2.705 ;
      RECT 68.65 0.22 68.81 1.04 ;
      RECT 68.65 2.68 68.81 3.56 ;
      RECT 69.345 3.18 70.175 3.34 ;
      RECT 70.175 3.155 70.465 3.365 ;
      RECT 70.18 0.78 70.85 1.04 ;
      RECT 70.18 2.68 70.85 2.94 ;
      RECT 70.85 0.805 70.915 1.015 ;
      RECT 70.85 2.705 70.915 2.915 ;
      RECT 71.2 0.78 71.36 1.22 ;
      RECT 71.2 1.22 72.22 1.38 ;
      RECT 71.2 2.34 72.22 2.5 ;
      RECT 71.2 2.5 71.36 2.94 ;
      RECT 71.71 0.22 71.87 1.04 ;
      RECT 71.71 2.68 71.87 3.56 ;
      RECT 72.22 0.78 72.38 1.38 ;
      RECT 72.22 2.34 72.38 2.94 ;
      RECT 72.73 0.22 72.89 1.04 ;
      RECT 72.73 2.68 72.89 3.56 ;
      RECT 73.055 1.395 73.24 1.605 ;
      RECT 73.13 3.155 73.42 3.365 ;
      RECT 73.24 0.78 73.4 2.94 ;
      RECT 73.42 3.18 73.705 3.34 ;
      RECT 73.89 0.22 74.05 1.04 ;
      RECT 73.89 2.68 74.05 3.56 ;
      RECT 74.29 3.155 74.58 3.365 ;
      RECT 74.4 0.78 74.56 2.94 ;
      RECT 74.56 1.56 75.325 1.77 ;
      RECT 74.58 3.18 74.865 3.34 ;
      RECT 75.05 0.22 75.21 1.04 ;
      RECT 75.05 2.68 75.21 3.56 ;
      RECT 76.295 1.56 82.225 1.77 ;
      RECT 76.86 0.78 77.02 1.22 ;
      RECT 76.86 1.22 77.88 1.38 ;
      RECT 76.86 2.34 77.88 2.5 ;
      RECT 76.86 2.5 77.02 2.94 ;
      RECT 77.065 1.95 78.145 2.16 ;
      RECT 77.37 0.22 77.53 1.04 ;
      RECT 77.37 2.68 77.53 3.56 ;
      RECT 77.88 0.78 78.04 1.38 ;
      RECT 77.88 2.34 78.04 2.94 ;
      RECT 78.325 0.695 78.615 1.015 ;
      RECT 78.325 1.95 83.185 2.16 ;
      RECT 78.325 2.705 78.615 3.025 ;
      RECT 78.39 1.015 78.55 1.04 ;
      RECT 78.39 2.68 78.55 2.705 ;
      RECT 79.21 0.22 79.37 1.04 ;
      RECT 79.21 2.68 79.37 3.56 ;
      RECT 79.905 3.18 80.735 3.34 ;
      RECT 80.735 3.155 81.025 3.365 ;
      RECT 80.74 0.78 81.41 1.04 ;
      RECT 80.74 2.68 81.41 2.94 ;
      RECT 81.41 0.805 81.475 1.015 ;
      RECT 81.41 2.705 81.475 2.915 ;
      RECT 81.76 0.78 81.92 1.22 ;
      RECT 81.76 1.22 82.78 1.38 ;
      RECT 81.76 2.34 82.78 2.5 ;
      RECT 81.76 2.5 81.92 2.94 ;
      RECT 82.27 0.22 82.43 1.04 ;
      RECT 82.27 2.68 82.43 3.56 ;
      RECT 82.78 0.78 82.94 1.38 ;
      RECT 82.78 2.34 82.94 2.94 ;
      RECT 83.29 0.22 83.45 1.04 ;
      RECT 83.29 2.68 83.45 3.56 ;
      RECT 83.615 1.395 83.8 1.605 ;
      RECT 83.69 3.155 83.98 3.365 ;
      RECT 83.8 0.78 83.96 2.94 ;
      RECT 83.98 3.18 84.265 3.34 ;
      RECT 84.45 0.22 84.61 1.04 ;
      RECT 84.45 2.68 84.61 3.56 ;
      RECT 84.85 3.155 85.14 3.365 ;
      RECT 84.96 0.78 85.12 2.94 ;
      RECT 85.12 1.56 85.885 1.77 ;
      RECT 85.14 3.18 85.425 3.34 ;
      RECT 85.61 0.22 85.77 1.04 ;
      RECT 85.61 2.68 85.77 3.56 ;
      RECT 86.77 0.22 86.93 1.25 ;
      RECT 86.955 1.6 87.765 1.86 ;
      RECT 87.025 1.86 87.185 3.56 ;
      RECT 87.28 0.22 87.44 1.25 ;
      RECT 87.535 1.86 87.695 3.56 ;
      RECT 87.79 0.22 87.95 1.25 ;
    LAYER Via1 ;
      RECT 2.425 1.57 2.615 1.76 ;
      RECT 3.985 1.96 4.175 2.15 ;
      RECT 4.455 0.815 4.645 1.005 ;
      RECT 4.455 1.96 4.645 2.15 ;
      RECT 4.455 2.715 4.645 2.905 ;
      RECT 6.865 3.165 7.055 3.355 ;
      RECT 7.315 0.815 7.505 1.005 ;
      RECT 7.315 2.715 7.505 2.905 ;
      RECT 9.025 1.96 9.215 2.15 ;
      RECT 9.745 1.405 9.935 1.595 ;
      RECT 9.82 3.165 10.01 3.355 ;
      RECT 10.98 3.165 11.17 3.355 ;
      RECT 11.725 1.57 11.915 1.76 ;
      RECT 12.985 1.57 13.175 1.76 ;
      RECT 14.545 1.96 14.735 2.15 ;
      RECT 15.015 0.815 15.205 1.005 ;
      RECT 15.015 1.96 15.205 2.15 ;
      RECT 15.015 2.715 15.205 2.905 ;
      RECT 17.425 3.165 17.615 3.355 ;
      RECT 17.875 0.815 18.065 1.005 ;
      RECT 17.875 2.715 18.065 2.905 ;
      RECT 19.585 1.96 19.775 2.15 ;
      RECT 20.305 1.405 20.495 1.595 ;
      RECT 20.38 3.165 20.57 3.355 ;
      RECT 21.54 3.165 21.73 3.355 ;
      RECT 22.285 1.57 22.475 1.76 ;
      RECT 23.545 1.57 23.735 1.76 ;
      RECT 25.105 1.96 25.295 2.15 ;
      RECT 25.575 0.815 25.765 1.005 ;
      RECT 25.575 1.96 25.765 2.15 ;
      RECT 25.575 2.715 25.765 2.905 ;
      RECT 27.985 3.165 28.175 3.355 ;
      RECT 28.435 0.815 28.625 1.005 ;
      RECT 28.435 2.715 28.625 2.905 ;
      RECT 30.145 1.96 30.335 2.15 ;
      RECT 30.865 1.405 31.055 1.595 ;
      RECT 30.94 3.165 31.13 3.355 ;
      RECT 32.1 3.165 32.29 3.355 ;
      RECT 32.845 1.57 33.035 1.76 ;
      RECT 34.105 1.57 34.295 1.76 ;
      RECT 35.665 1.96 35.855 2.15 ;
      RECT 36.135 0.815 36.325 1.005 ;
      RECT 36.135 1.96 36.325 2.15 ;
      RECT 36.135 2.715 36.325 2.905 ;
      RECT 38.545 3.165 38.735 3.355 ;
      RECT 38.995 0.815 39.185 1.005 ;
      RECT 38.995 2.715 39.185 2.905 ;
      RECT 40.705 1.96 40.895 2.15 ;
      RECT 41.425 1.405 41.615 1.595 ;
      RECT 41.5 3.165 41.69 3.355 ;
      RECT 42.66 3.165 42.85 3.355 ;
      RECT 43.405 1.57 43.595 1.76 ;
      RECT 44.665 1.57 44.855 1.76 ;
      RECT 46.225 1.96 46.415 2.15 ;
      RECT 46.695 0.815 46.885 1.005 ;
      RECT 46.695 1.96 46.885 2.15 ;
      RECT 46.695 2.715 46.885 2.905 ;
      RECT 49.105 3.165 49.295 3.355 ;
      RECT 49.555 0.815 49.745 1.005 ;
      RECT 49.555 2.715 49.745 2.905 ;
      RECT 51.265 1.96 51.455 2.15 ;
      RECT 51.985 1.405 52.175 1.595 ;
      RECT 52.06 3.165 52.25 3.355 ;
      RECT 53.22 3.165 53.41 3.355 ;
      RECT 53.965 1.57 54.155 1.76 ;
      RECT 55.225 1.57 55.415 1.76 ;
      RECT 56.785 1.96 56.975 2.15 ;
      RECT 57.255 0.815 57.445 1.005 ;
      RECT 57.255 1.96 57.445 2.15 ;
      RECT 57.255 2.715 57.445 2.905 ;
      RECT 59.665 3.165 59.855 3.355 ;
      RECT 60.115 0.815 60.305 1.005 ;
      RECT 60.115 2.715 60.305 2.905 ;
      RECT 61.825 1.96 62.015 2.15 ;
      RECT 62.545 1.405 62.735 1.595 ;
      RECT 62.62 3.165 62.81 3.355 ;
      RECT 63.78 3.165 63.97 3.355 ;
      RECT 64.525 1.57 64.715 1.76 ;
      RECT 65.785 1.57 65.975 1.76 ;
      RECT 67.345 1.96 67.535 2.15 ;
      RECT 67.815 0.815 68.005 1.005 ;
      RECT 67.815 1.96 68.005 2.15 ;
      RECT 67.815 2.715 68.005 2.905 ;
      RECT 70.225 3.165 70.415 3.355 ;
      RECT 70.675 0.815 70.865 1.005 ;
      RECT 70.675 2.715 70.865 2.905 ;
      RECT 72.385 1.96 72.575 2.15 ;
      RECT 73.105 1.405 73.295 1.595 ;
      RECT 73.18 3.165 73.37 3.355 ;
      RECT 74.34 3.165 74.53 3.355 ;
      RECT 75.085 1.57 75.275 1.76 ;
      RECT 76.345 1.57 76.535 1.76 ;
      RECT 77.905 1.96 78.095 2.15 ;
      RECT 78.375 0.815 78.565 1.005 ;
      RECT 78.375 1.96 78.565 2.15 ;
      RECT 78.375 2.715 78.565 2.905 ;
      RECT 80.785 3.165 80.975 3.355 ;
      RECT 81.235 0.815 81.425 1.005 ;
      RECT 81.235 2.715 81.425 2.905 ;
      RECT 82.945 1.96 83.135 2.15 ;
      RECT 83.665 1.405 83.855 1.595 ;
      RECT 83.74 3.165 83.93 3.355 ;
      RECT 84.9 3.165 85.09 3.355 ;
      RECT 85.645 1.57 85.835 1.76 ;
    LAYER Metal2 ;
      RECT 2.42 1.52 2.62 2.245 ;
      RECT 4.45 0.765 4.65 2.955 ;
      RECT 7.31 0.765 7.51 3.405 ;
      RECT 7.51 3.16 10.06 3.36 ;
      RECT 9.02 1.91 9.22 2.2 ;
      RECT 9.02 2.2 10.975 2.4 ;
      RECT 9.02 2.4 9.22 2.445 ;
      RECT 10.975 2.155 11.175 3.405 ;
      RECT 11.72 1.47 11.92 2.245 ;
      RECT 12.98 1.52 13.18 2.245 ;
      RECT 15.01 0.765 15.21 2.955 ;
      RECT 17.87 0.765 18.07 3.405 ;
      RECT 18.07 3.16 20.62 3.36 ;
      RECT 19.58 1.91 19.78 2.2 ;
      RECT 19.58 2.2 21.535 2.4 ;
      RECT 19.58 2.4 19.78 2.445 ;
      RECT 21.535 2.155 21.735 3.405 ;
      RECT 22.28 1.47 22.48 2.245 ;
      RECT 23.54 1.52 23.74 2.245 ;
      RECT 25.57 0.765 25.77 2.955 ;
      RECT 28.43 0.765 28.63 3.405 ;
      RECT 28.63 3.16 31.18 3.36 ;
      RECT 30.14 1.91 30.34 2.2 ;
      RECT 30.14 2.2 32.095 2.4 ;
      RECT 30.14 2.4 30.34 2.445 ;
      RECT 32.095 2.155 32.295 3.405 ;
      RECT 32.84 1.47 33.04 2.245 ;
      RECT 34.1 1.52 34.3 2.245 ;
      RECT 36.13 0.765 36.33 2.955 ;
      RECT 38.99 0.765 39.19 3.405 ;
      RECT 39.19 3.16 41.74 3.36 ;
      RECT 40.7 1.91 40.9 2.2 ;
      RECT 40.7 2.2 42.655 2.4 ;
      RECT 40.7 2.4 40.9 2.445 ;
      RECT 42.655 2.155 42.855 3.405 ;
      RECT 43.4 1.47 43.6 2.245 ;
      RECT 44.66 1.52 44.86 2.245 ;
      RECT 46.69 0.765 46.89 2.955 ;
      RECT 49.55 0.765 49.75 3.405 ;
      RECT 49.75 3.16 52.3 3.36 ;
      RECT 51.26 1.91 51.46 2.2 ;
      RECT 51.26 2.2 53.215 2.4 ;
      RECT 51.26 2.4 51.46 2.445 ;
      RECT 53.215 2.155 53.415 3.405 ;
      RECT 53.96 1.47 54.16 2.245 ;
      RECT 55.22 1.52 55.42 2.245 ;
      RECT 57.25 0.765 57.45 2.955 ;
      RECT 60.11 0.765 60.31 3.405 ;
      RECT 60.31 3.16 62.86 3.36 ;
      RECT 61.82 1.91 62.02 2.2 ;
      RECT 61.82 2.2 63.775 2.4 ;
      RECT 61.82 2.4 62.02 2.445 ;
      RECT 63.775 2.155 63.975 3.405 ;
      RECT 64.52 1.47 64.72 2.245 ;
      RECT 65.78 1.52 65.98 2.245 ;
      RECT 67.81 0.765 68.01 2.955 ;
      RECT 70.67 0.765 70.87 3.405 ;
      RECT 70.87 3.16 73.42 3.36 ;
      RECT 72.38 1.91 72.58 2.2 ;
      RECT 72.38 2.2 74.335 2.4 ;
      RECT 72.38 2.4 72.58 2.445 ;
      RECT 74.335 2.155 74.535 3.405 ;
      RECT 75.08 1.47 75.28 2.245 ;
      RECT 76.34 1.52 76.54 2.245 ;
      RECT 78.37 0.765 78.57 2.955 ;
      RECT 81.23 0.765 81.43 3.405 ;
      RECT 81.43 3.16 83.98 3.36 ;
      RECT 82.94 1.91 83.14 2.2 ;
      RECT 82.94 2.2 84.895 2.4 ;
      RECT 82.94 2.4 83.14 2.445 ;
      RECT 84.895 2.155 85.095 3.405 ;
      RECT 85.64 1.47 85.84 2.245 ;
    LAYER Via2 ;
      RECT 2.425 2.005 2.615 2.195 ;
      RECT 11.725 2.005 11.915 2.195 ;
      RECT 12.985 2.005 13.175 2.195 ;
      RECT 22.285 2.005 22.475 2.195 ;
      RECT 23.545 2.005 23.735 2.195 ;
      RECT 32.845 2.005 33.035 2.195 ;
      RECT 34.105 2.005 34.295 2.195 ;
      RECT 43.405 2.005 43.595 2.195 ;
      RECT 44.665 2.005 44.855 2.195 ;
      RECT 53.965 2.005 54.155 2.195 ;
      RECT 55.225 2.005 55.415 2.195 ;
      RECT 64.525 2.005 64.715 2.195 ;
      RECT 65.785 2.005 65.975 2.195 ;
      RECT 75.085 2.005 75.275 2.195 ;
      RECT 76.345 2.005 76.535 2.195 ;
      RECT 85.645 2.005 85.835 2.195 ;
    LAYER Metal3 ;
      RECT 0.96 2 2.88 2.2 ;
      RECT 11.52 2 13.44 2.2 ;
      RECT 22.08 2 24 2.2 ;
      RECT 32.64 2 34.56 2.2 ;
      RECT 43.2 2 45.12 2.2 ;
      RECT 53.76 2 55.68 2.2 ;
      RECT 64.32 2 66.24 2.2 ;
      RECT 74.88 2 76.8 2.2 ;
      RECT 85.44 2 87.36 2.2 ;
  END
END onp_rca8

END LIBRARY
