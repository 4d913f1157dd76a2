# written by attune build from attune_srpl_in_x1 in attune_srpl_in_x1.gds
MACRO attune_srpl_in_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN attune_srpl_in_x1 0 0 ;
  SIZE 4.800 BY 3.360 ;
  SYMMETRY X Y ;
  SITE attune_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.835 1.180 2.095 1.340 ;
        RECT 1.885 1.340 2.045 1.955 ;
        RECT 1.860 1.955 2.070 2.020 ;
        RECT 1.835 2.020 2.095 2.280 ;
        RECT 1.835 2.280 2.045 2.375 ;
        RECT 1.815 2.375 2.045 2.600 ;
        RECT 1.815 2.600 2.025 2.665 ;
      LAYER Via1 ;
        RECT 2.785 1.585 2.975 1.775 ;
        RECT 1.870 2.005 2.060 2.195 ;
      LAYER Metal2 ;
        RECT 2.735 1.580 3.025 1.780 ;
        RECT 2.780 1.780 2.980 2.000 ;
        RECT 1.820 2.000 2.980 2.200 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 0.695 4.425 0.985 ;
        RECT 4.240 0.985 4.400 1.180 ;
        RECT 4.115 1.180 4.610 1.340 ;
        RECT 4.450 1.340 4.610 2.020 ;
        RECT 4.115 2.020 4.610 2.180 ;
        RECT 4.115 2.180 4.375 2.280 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.695 1.180 0.955 1.340 ;
        RECT 0.745 1.340 0.905 2.020 ;
        RECT 0.695 2.020 1.040 2.245 ;
        RECT 0.695 2.245 1.065 2.280 ;
        RECT 0.855 2.280 1.065 2.665 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.230 1.550 2.390 1.600 ;
        RECT 2.230 1.600 2.480 1.810 ;
        RECT 2.320 1.810 2.480 2.020 ;
        RECT 2.320 2.020 2.615 2.180 ;
        RECT 0.125 2.120 0.385 2.280 ;
        RECT 3.545 2.120 3.805 2.280 ;
        RECT 0.175 2.280 0.335 3.205 ;
        RECT 2.455 2.180 2.615 3.205 ;
        RECT 3.595 2.280 3.755 3.205 ;
        RECT 0.000 3.205 4.800 3.515 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.155 4.800 0.155 ;
        RECT 0.175 0.155 0.335 1.180 ;
        RECT 3.595 0.155 3.755 1.180 ;
        RECT 0.125 1.180 0.385 1.340 ;
        RECT 3.545 1.180 3.805 1.340 ;
        RECT 1.315 0.155 1.475 1.550 ;
        RECT 1.315 1.550 1.700 1.760 ;
        RECT 1.540 1.760 1.700 1.810 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.000 0.695 3.210 0.985 ;
      RECT 3.025 0.985 3.185 1.180 ;
      RECT 2.975 1.180 3.235 1.340 ;
      RECT 2.390 0.995 2.680 1.365 ;
      RECT 0.150 1.535 0.360 1.550 ;
      RECT 0.150 1.550 0.560 1.810 ;
      RECT 0.150 1.810 0.360 1.825 ;
      RECT 2.775 1.535 2.985 1.600 ;
      RECT 2.775 1.600 3.520 1.760 ;
      RECT 2.775 1.760 2.985 1.825 ;
      RECT 3.735 1.535 4.105 1.825 ;
      RECT 1.295 1.995 1.585 2.020 ;
      RECT 1.265 2.020 1.585 2.205 ;
      RECT 1.265 2.205 1.525 2.440 ;
      RECT 2.975 2.020 3.235 2.280 ;
      RECT 3.000 2.280 3.210 2.665 ;
    LAYER Via1 ;
      RECT 3.010 0.745 3.200 0.935 ;
      RECT 2.440 1.165 2.630 1.355 ;
      RECT 0.160 1.585 0.350 1.775 ;
      RECT 3.745 1.585 3.935 1.775 ;
      RECT 1.345 2.005 1.535 2.195 ;
      RECT 3.010 2.425 3.200 2.615 ;
    LAYER Metal2 ;
      RECT 1.340 1.160 2.680 1.360 ;
      RECT 1.340 1.360 1.540 1.580 ;
      RECT 0.110 1.580 1.540 1.780 ;
      RECT 1.340 1.780 1.540 2.000 ;
      RECT 1.295 2.000 1.585 2.200 ;
      RECT 2.960 0.740 3.460 0.940 ;
      RECT 3.260 0.940 3.460 1.580 ;
      RECT 3.260 1.580 3.985 1.780 ;
      RECT 3.260 1.780 3.460 2.420 ;
      RECT 2.960 2.420 3.460 2.620 ;
  END
END attune_srpl_in_x1
