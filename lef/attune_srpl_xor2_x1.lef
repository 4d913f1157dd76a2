# written by attune build from attune_srpl_xor2_x1 in attune_srpl_xor2_x1.gds
MACRO attune_srpl_xor2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN attune_srpl_xor2_x1 0 0 ;
  SIZE 5.760 BY 3.360 ;
  SYMMETRY X Y ;
  SITE attune_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 0.955 2.025 1.180 ;
        RECT 1.815 1.180 2.095 1.340 ;
        RECT 1.815 1.340 2.025 1.405 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.695 0.585 0.760 ;
        RECT 0.375 0.760 0.905 0.985 ;
        RECT 0.745 0.985 0.905 1.180 ;
        RECT 0.695 1.180 0.955 1.340 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.955 2.025 2.020 ;
        RECT 0.410 2.020 0.670 2.180 ;
        RECT 1.550 2.020 2.025 2.180 ;
        RECT 1.600 2.180 2.025 2.245 ;
        RECT 0.460 2.180 0.620 2.440 ;
        RECT 1.600 2.245 1.760 2.440 ;
        RECT 0.460 2.440 1.760 2.600 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.535 1.065 1.600 ;
        RECT 0.855 1.600 2.380 1.760 ;
        RECT 0.855 1.760 1.065 2.245 ;
      LAYER Via1 ;
        RECT 0.865 1.585 1.055 1.775 ;
        RECT 0.865 2.005 1.055 2.195 ;
      LAYER Metal2 ;
        RECT 0.815 1.580 1.105 1.780 ;
        RECT 0.860 1.780 1.060 2.000 ;
        RECT 0.815 2.000 1.105 2.200 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.175 0.535 5.385 0.985 ;
      LAYER Via1 ;
        RECT 5.185 0.745 5.375 0.935 ;
        RECT 3.580 1.165 3.770 1.355 ;
      LAYER Metal2 ;
        RECT 5.135 0.740 5.425 0.940 ;
        RECT 5.180 0.940 5.380 1.160 ;
        RECT 3.530 1.160 5.380 1.360 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.255 1.180 5.515 1.340 ;
        RECT 5.305 1.340 5.465 2.020 ;
        RECT 5.200 2.020 5.515 2.245 ;
        RECT 5.175 2.245 5.515 2.280 ;
        RECT 5.175 2.280 5.385 2.665 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.975 2.120 3.235 2.280 ;
        RECT 4.685 2.120 4.945 2.280 ;
        RECT 3.025 2.280 3.185 3.205 ;
        RECT 4.735 2.280 4.895 3.205 ;
        RECT 0.000 3.205 5.760 3.515 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.155 5.760 0.155 ;
        RECT 3.025 0.155 3.185 1.180 ;
        RECT 4.735 0.155 4.895 1.180 ;
        RECT 2.975 1.180 3.235 1.340 ;
        RECT 4.685 1.180 4.945 1.340 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.430 1.955 2.640 2.020 ;
      RECT 2.405 2.020 2.665 2.440 ;
      RECT 4.140 0.695 4.350 0.985 ;
      RECT 4.165 0.985 4.325 1.180 ;
      RECT 4.115 1.180 4.375 1.340 ;
      RECT 4.165 1.340 4.325 2.020 ;
      RECT 4.115 2.020 4.375 2.280 ;
      RECT 3.570 1.115 3.780 1.180 ;
      RECT 3.545 1.180 3.805 1.340 ;
      RECT 3.570 1.340 3.780 1.405 ;
      RECT 3.595 1.405 3.755 2.020 ;
      RECT 3.545 2.020 3.805 2.280 ;
      RECT 4.695 1.535 4.905 1.550 ;
      RECT 4.510 1.550 5.120 1.810 ;
      RECT 4.695 1.810 4.905 1.825 ;
      RECT 0.125 1.180 0.385 1.340 ;
      RECT 0.175 1.340 0.335 1.535 ;
      RECT 0.150 1.535 0.360 1.825 ;
      RECT 2.295 0.955 2.505 1.180 ;
      RECT 2.295 1.180 2.665 1.340 ;
      RECT 2.295 1.340 2.505 1.405 ;
      RECT 2.775 1.535 2.985 1.600 ;
      RECT 3.250 1.550 3.410 1.600 ;
      RECT 2.690 1.600 3.410 1.760 ;
      RECT 3.250 1.760 3.410 1.810 ;
      RECT 2.775 1.760 2.985 1.825 ;
      RECT 1.335 0.955 1.545 1.180 ;
      RECT 1.265 1.180 1.545 1.340 ;
      RECT 1.335 1.340 1.545 1.405 ;
    LAYER Via1 ;
      RECT 4.150 0.745 4.340 0.935 ;
      RECT 1.345 1.165 1.535 1.355 ;
      RECT 2.305 1.165 2.495 1.355 ;
      RECT 0.160 1.585 0.350 1.775 ;
      RECT 2.785 1.585 2.975 1.775 ;
      RECT 4.705 1.585 4.895 1.775 ;
      RECT 2.440 2.005 2.630 2.195 ;
    LAYER Metal2 ;
      RECT 1.340 0.320 2.980 0.520 ;
      RECT 2.780 0.520 2.980 0.740 ;
      RECT 2.780 0.740 4.390 0.940 ;
      RECT 1.340 0.520 1.540 1.160 ;
      RECT 1.295 1.160 1.585 1.360 ;
      RECT 2.780 0.940 2.980 1.580 ;
      RECT 2.735 1.580 3.025 1.780 ;
      RECT 2.255 1.160 2.545 1.360 ;
      RECT 0.110 1.580 0.580 1.780 ;
      RECT 4.655 1.580 4.945 1.780 ;
      RECT 2.300 1.360 2.500 2.000 ;
      RECT 2.300 2.000 2.680 2.200 ;
      RECT 0.380 1.780 0.580 2.420 ;
      RECT 2.300 2.200 2.500 2.420 ;
      RECT 4.700 1.780 4.900 2.420 ;
      RECT 0.155 2.420 4.915 2.620 ;
  END
END attune_srpl_xor2_x1
