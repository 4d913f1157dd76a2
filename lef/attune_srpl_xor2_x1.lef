# written by attune build from attune_srpl_xor2_x1 in attune_srpl_xor2_x1.gds
MACRO attune_srpl_xor2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN attune_srpl_xor2_x1 0 0 ;
  SIZE 7.680 BY 3.360 ;
  SYMMETRY X Y ;
  SITE attune_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 0.695 2.985 0.760 ;
        RECT 1.885 0.760 2.985 0.920 ;
        RECT 2.775 0.920 2.985 0.985 ;
        RECT 1.885 0.920 2.045 1.180 ;
        RECT 1.835 1.180 2.095 1.340 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 2.375 1.065 2.825 ;
      LAYER Via1 ;
        RECT 0.865 1.165 1.055 1.355 ;
        RECT 0.865 2.425 1.055 2.615 ;
      LAYER Metal2 ;
        RECT 0.860 1.115 1.060 2.420 ;
        RECT 0.815 2.420 1.105 2.620 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 1.600 1.810 1.760 ;
        RECT 0.400 1.760 0.560 2.375 ;
        RECT 0.375 2.375 0.585 2.665 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.980 2.020 2.380 2.180 ;
        RECT 1.360 2.180 1.520 2.375 ;
        RECT 1.335 2.375 1.545 2.665 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.685 1.180 4.945 1.340 ;
        RECT 4.735 1.340 4.895 2.020 ;
        RECT 4.685 2.020 4.945 2.280 ;
        RECT 4.695 2.280 4.905 2.665 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.095 0.695 7.305 0.985 ;
        RECT 7.120 0.985 7.280 1.180 ;
        RECT 6.965 1.180 7.280 1.340 ;
        RECT 7.015 1.340 7.175 2.020 ;
        RECT 6.965 2.020 7.225 2.280 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 4.115 2.120 4.375 2.280 ;
        RECT 6.395 2.120 6.655 2.280 ;
        RECT 4.165 2.280 4.325 3.205 ;
        RECT 6.445 2.280 6.605 3.205 ;
        RECT 0.000 3.205 7.680 3.515 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.155 7.680 0.155 ;
        RECT 4.165 0.155 4.325 1.180 ;
        RECT 6.445 0.155 6.605 1.180 ;
        RECT 4.115 1.180 4.375 1.340 ;
        RECT 6.395 1.180 6.655 1.340 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 5.825 1.180 6.085 1.340 ;
      RECT 5.875 1.340 6.035 1.955 ;
      RECT 5.850 1.955 6.060 2.020 ;
      RECT 5.825 2.020 6.085 2.280 ;
      RECT 3.285 0.695 3.495 0.985 ;
      RECT 2.295 1.115 2.505 1.180 ;
      RECT 3.310 0.985 3.470 1.180 ;
      RECT 2.295 1.180 3.805 1.340 ;
      RECT 2.295 1.340 2.505 1.405 ;
      RECT 3.595 1.340 3.755 2.020 ;
      RECT 3.545 2.020 3.805 2.280 ;
      RECT 6.615 1.535 6.825 1.550 ;
      RECT 6.220 1.550 6.380 1.600 ;
      RECT 6.615 1.550 6.830 1.600 ;
      RECT 6.220 1.600 6.830 1.760 ;
      RECT 6.220 1.760 6.380 1.810 ;
      RECT 6.615 1.760 6.830 1.810 ;
      RECT 6.615 1.810 6.825 1.825 ;
      RECT 4.215 1.535 4.425 1.550 ;
      RECT 3.940 1.550 4.550 1.810 ;
      RECT 4.215 1.810 4.425 1.825 ;
      RECT 1.335 0.955 1.545 1.180 ;
      RECT 1.265 1.180 1.545 1.340 ;
      RECT 1.335 1.340 1.545 1.405 ;
      RECT 0.855 0.955 1.065 1.180 ;
      RECT 0.695 1.180 1.065 1.340 ;
      RECT 0.855 1.340 1.065 1.405 ;
      RECT 0.375 0.695 0.585 0.760 ;
      RECT 0.175 0.760 0.585 0.985 ;
      RECT 0.175 0.985 0.335 1.180 ;
      RECT 0.125 1.180 0.385 1.340 ;
    LAYER Via1 ;
      RECT 0.385 0.745 0.575 0.935 ;
      RECT 3.295 0.745 3.485 0.935 ;
      RECT 1.345 1.165 1.535 1.355 ;
      RECT 2.305 1.165 2.495 1.355 ;
      RECT 4.225 1.585 4.415 1.775 ;
      RECT 6.625 1.585 6.815 1.775 ;
      RECT 5.860 2.005 6.050 2.195 ;
    LAYER Metal2 ;
      RECT 0.380 0.320 2.020 0.520 ;
      RECT 0.380 0.520 0.580 0.740 ;
      RECT 0.335 0.740 0.625 0.940 ;
      RECT 1.820 0.520 2.020 1.160 ;
      RECT 1.820 1.160 2.545 1.360 ;
      RECT 3.245 0.740 6.820 0.940 ;
      RECT 6.620 0.940 6.820 1.580 ;
      RECT 6.575 1.580 6.865 1.780 ;
      RECT 1.295 1.160 1.585 1.360 ;
      RECT 1.340 1.360 1.540 1.580 ;
      RECT 1.340 1.580 2.020 1.780 ;
      RECT 4.175 1.580 5.380 1.780 ;
      RECT 5.180 1.780 5.380 2.000 ;
      RECT 5.180 2.000 6.100 2.200 ;
      RECT 1.820 1.780 2.020 2.420 ;
      RECT 4.220 1.780 4.420 2.420 ;
      RECT 1.820 2.420 4.420 2.620 ;
  END
END attune_srpl_xor2_x1
