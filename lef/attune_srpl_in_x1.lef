# written by attune build from attune_srpl_in_x1 in attune_srpl_in_x1.gds
MACRO attune_srpl_in_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN attune_srpl_in_x1 0 0 ;
  SIZE 5.280 BY 3.360 ;
  SYMMETRY X Y ;
  SITE attune_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 0.535 3.945 0.985 ;
      LAYER Via1 ;
        RECT 2.155 0.745 2.345 0.935 ;
        RECT 3.745 0.745 3.935 0.935 ;
        RECT 3.745 1.585 3.935 1.775 ;
      LAYER Metal2 ;
        RECT 2.105 0.740 4.060 0.940 ;
        RECT 3.740 0.940 3.940 1.580 ;
        RECT 3.695 1.580 3.985 1.780 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.695 0.695 4.905 0.985 ;
        RECT 4.720 0.985 4.880 1.180 ;
        RECT 4.685 1.180 5.180 1.340 ;
        RECT 5.020 1.340 5.180 2.020 ;
        RECT 4.685 2.020 5.180 2.180 ;
        RECT 4.685 2.180 4.945 2.280 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 0.695 1.065 0.985 ;
        RECT 0.880 0.985 1.040 1.180 ;
        RECT 0.695 1.180 1.040 1.340 ;
        RECT 0.745 1.340 0.905 2.020 ;
        RECT 0.695 2.020 0.955 2.280 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.515 1.550 2.675 1.600 ;
        RECT 2.515 1.600 2.900 1.810 ;
        RECT 0.125 2.120 0.385 2.280 ;
        RECT 4.115 2.120 4.375 2.280 ;
        RECT 0.175 2.280 0.335 3.205 ;
        RECT 2.740 1.810 2.900 3.205 ;
        RECT 4.165 2.280 4.325 3.205 ;
        RECT 0.000 3.205 5.280 3.515 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.155 5.280 0.155 ;
        RECT 0.175 0.155 0.335 1.180 ;
        RECT 4.165 0.155 4.325 1.180 ;
        RECT 0.125 1.180 0.385 1.340 ;
        RECT 4.115 1.180 4.375 1.340 ;
        RECT 1.600 0.155 1.760 1.550 ;
        RECT 1.600 1.550 1.985 1.760 ;
        RECT 1.825 1.760 1.985 1.810 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.150 1.535 0.360 1.550 ;
      RECT 0.150 1.550 0.560 1.810 ;
      RECT 0.150 1.810 0.360 1.825 ;
      RECT 4.425 1.535 4.795 1.600 ;
      RECT 4.400 1.600 4.795 1.760 ;
      RECT 4.425 1.760 4.795 1.825 ;
      RECT 1.335 1.955 1.545 2.020 ;
      RECT 1.335 2.020 1.810 2.245 ;
      RECT 1.465 2.245 1.810 2.280 ;
      RECT 2.145 0.695 2.355 0.985 ;
      RECT 2.170 0.985 2.330 1.180 ;
      RECT 2.120 1.180 2.380 1.340 ;
      RECT 2.170 1.340 2.330 2.020 ;
      RECT 2.120 2.020 2.380 2.280 ;
      RECT 2.735 0.995 3.025 1.180 ;
      RECT 2.690 1.180 3.025 1.340 ;
      RECT 2.735 1.340 3.025 1.365 ;
      RECT 3.735 1.535 4.105 1.825 ;
      RECT 3.310 1.180 3.805 1.340 ;
      RECT 3.310 1.340 3.470 2.020 ;
      RECT 3.310 2.020 3.805 2.280 ;
      RECT 3.310 2.280 3.600 2.375 ;
      RECT 3.285 2.375 3.600 2.405 ;
      RECT 3.285 2.405 3.495 2.665 ;
    LAYER Via1 ;
      RECT 2.785 1.165 2.975 1.355 ;
      RECT 0.160 1.585 0.350 1.775 ;
      RECT 4.435 1.585 4.625 1.775 ;
      RECT 1.345 2.005 1.535 2.195 ;
      RECT 3.295 2.425 3.485 2.615 ;
    LAYER Metal2 ;
      RECT 2.735 1.160 3.025 1.360 ;
      RECT 2.780 1.360 2.980 1.580 ;
      RECT 0.110 1.580 2.980 1.780 ;
      RECT 1.340 1.780 1.540 2.000 ;
      RECT 1.295 2.000 1.585 2.200 ;
      RECT 4.220 1.580 4.675 1.780 ;
      RECT 4.220 1.780 4.420 2.420 ;
      RECT 3.245 2.420 4.630 2.620 ;
  END
END attune_srpl_in_x1
