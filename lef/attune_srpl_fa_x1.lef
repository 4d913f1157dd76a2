# written by attune build from attune_srpl_fa_x1 in attune_srpl_fa_x1.gds
MACRO attune_srpl_fa_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN attune_srpl_fa_x1 0 0 ;
  SIZE 17.760 BY 3.360 ;
  SYMMETRY X Y ;
  SITE attune_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.300 0.340 2.680 0.775 ;
      LAYER Via1 ;
        RECT 2.335 0.535 2.525 0.725 ;
        RECT 5.305 0.535 5.495 0.725 ;
      LAYER Metal2 ;
        RECT 2.330 0.485 2.530 0.530 ;
        RECT 5.300 0.485 5.500 0.530 ;
        RECT 2.285 0.530 5.545 0.730 ;
        RECT 2.330 0.730 2.530 0.775 ;
        RECT 5.300 0.730 5.500 0.775 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.030 1.150 7.250 1.780 ;
        RECT 7.005 1.780 7.250 2.070 ;
      LAYER Via1 ;
        RECT 4.165 1.830 4.355 2.020 ;
        RECT 7.015 1.830 7.205 2.020 ;
      LAYER Metal2 ;
        RECT 4.160 1.780 4.360 1.825 ;
        RECT 7.010 1.780 7.210 1.825 ;
        RECT 4.115 1.825 7.255 2.025 ;
        RECT 4.160 2.025 4.360 2.070 ;
        RECT 7.010 2.025 7.210 2.070 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.040 1.000 4.420 1.410 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.960 1.000 3.280 1.410 ;
    END
  END B_N
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.565 0.405 11.775 0.695 ;
        RECT 11.590 0.695 11.750 1.000 ;
        RECT 11.510 1.000 11.830 1.360 ;
      LAYER Via1 ;
        RECT 6.445 0.455 6.635 0.645 ;
        RECT 11.575 0.455 11.765 0.645 ;
      LAYER Metal2 ;
        RECT 6.440 0.405 6.640 0.450 ;
        RECT 11.570 0.405 11.770 0.450 ;
        RECT 6.395 0.450 11.815 0.650 ;
        RECT 6.440 0.650 6.640 0.695 ;
        RECT 11.570 0.650 11.770 0.695 ;
    END
  END CI
  PIN CI_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.425 0.905 10.635 1.000 ;
        RECT 10.425 1.000 10.810 1.195 ;
        RECT 10.450 1.195 10.810 1.360 ;
      LAYER Via1 ;
        RECT 8.155 0.955 8.345 1.145 ;
        RECT 10.435 0.955 10.625 1.145 ;
      LAYER Metal2 ;
        RECT 8.150 0.905 8.350 0.950 ;
        RECT 10.430 0.905 10.630 0.950 ;
        RECT 8.105 0.950 10.675 1.150 ;
        RECT 8.150 1.150 8.350 1.195 ;
        RECT 10.430 1.150 10.630 1.195 ;
    END
  END CI_N
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.740 1.050 8.900 2.720 ;
    END
  END S
  PIN S_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.870 1.050 14.210 2.720 ;
    END
  END S_N
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.290 1.050 17.560 2.720 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.440 1.050 14.680 2.720 ;
    END
  END CO_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.190 2.070 0.350 3.205 ;
        RECT 1.900 2.070 2.060 3.205 ;
        RECT 9.310 2.120 9.470 3.205 ;
        RECT 13.300 2.120 13.460 3.205 ;
        RECT 15.010 2.120 15.170 3.205 ;
        RECT 16.720 2.120 16.880 3.205 ;
        RECT 0.000 3.205 17.760 3.515 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.155 17.760 0.155 ;
        RECT 9.310 0.155 9.470 1.310 ;
        RECT 13.300 0.155 13.460 1.310 ;
        RECT 15.010 0.155 15.170 1.310 ;
        RECT 16.720 0.155 16.880 1.310 ;
        RECT 0.190 0.155 0.350 1.410 ;
        RECT 1.900 0.155 2.060 1.410 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.750 0.340 5.095 0.600 ;
      RECT 4.750 0.600 4.910 2.690 ;
      RECT 4.725 2.690 4.935 2.980 ;
      RECT 2.470 1.150 2.630 2.690 ;
      RECT 2.445 2.690 2.655 2.980 ;
      RECT 0.760 0.340 1.205 0.600 ;
      RECT 0.760 0.600 0.920 2.690 ;
      RECT 0.735 2.690 0.945 2.980 ;
      RECT 7.600 1.150 7.760 2.370 ;
      RECT 7.575 2.370 7.785 2.660 ;
      RECT 11.540 1.820 11.800 2.205 ;
      RECT 12.160 1.000 12.320 1.455 ;
      RECT 12.135 1.455 12.345 1.600 ;
      RECT 12.135 1.600 12.505 1.745 ;
      RECT 12.160 1.745 12.505 1.995 ;
      RECT 5.890 1.150 6.050 2.735 ;
      RECT 5.865 2.735 6.075 3.025 ;
      RECT 8.120 1.820 8.380 2.205 ;
      RECT 3.610 1.150 3.770 2.235 ;
      RECT 3.585 2.235 3.795 2.525 ;
      RECT 5.320 1.820 5.480 2.235 ;
      RECT 5.295 2.235 5.505 2.525 ;
      RECT 15.580 0.340 16.025 0.600 ;
      RECT 15.580 0.600 15.740 2.370 ;
      RECT 15.555 2.370 15.765 2.660 ;
      RECT 5.295 0.485 5.505 0.775 ;
      RECT 5.320 0.775 5.480 1.410 ;
      RECT 6.435 0.405 6.645 0.695 ;
      RECT 6.460 0.695 6.620 1.410 ;
      RECT 9.880 1.000 10.040 1.455 ;
      RECT 9.855 1.455 10.065 1.745 ;
      RECT 9.880 1.745 10.040 2.330 ;
      RECT 8.120 0.905 8.380 1.410 ;
      RECT 1.330 1.150 1.490 1.670 ;
      RECT 1.215 1.670 1.490 1.930 ;
      RECT 1.330 1.930 1.490 2.235 ;
      RECT 1.305 2.235 1.515 2.525 ;
      RECT 4.155 1.780 4.365 2.070 ;
      RECT 4.180 2.070 4.340 2.375 ;
      RECT 16.150 1.150 16.310 1.670 ;
      RECT 16.035 1.670 16.310 1.930 ;
      RECT 16.150 1.930 16.310 2.735 ;
      RECT 16.125 2.735 16.335 3.025 ;
      RECT 10.410 2.350 10.570 2.400 ;
      RECT 11.020 1.000 11.180 2.400 ;
      RECT 12.730 1.150 12.890 2.400 ;
      RECT 10.410 2.400 12.890 2.560 ;
      RECT 10.410 2.560 10.570 2.610 ;
    LAYER Via1 ;
      RECT 9.865 1.505 10.055 1.695 ;
      RECT 12.145 1.505 12.335 1.695 ;
      RECT 8.155 1.965 8.345 2.155 ;
      RECT 11.575 1.965 11.765 2.155 ;
      RECT 1.315 2.285 1.505 2.475 ;
      RECT 3.595 2.285 3.785 2.475 ;
      RECT 5.305 2.285 5.495 2.475 ;
      RECT 7.585 2.420 7.775 2.610 ;
      RECT 15.565 2.420 15.755 2.610 ;
      RECT 0.745 2.740 0.935 2.930 ;
      RECT 2.455 2.740 2.645 2.930 ;
      RECT 4.735 2.740 4.925 2.930 ;
      RECT 5.875 2.785 6.065 2.975 ;
      RECT 16.135 2.785 16.325 2.975 ;
    LAYER Metal2 ;
      RECT 9.860 1.455 10.060 1.500 ;
      RECT 12.140 1.455 12.340 1.500 ;
      RECT 9.815 1.500 12.385 1.700 ;
      RECT 9.860 1.700 10.060 1.745 ;
      RECT 12.140 1.700 12.340 1.745 ;
      RECT 8.150 1.915 8.350 1.960 ;
      RECT 11.570 1.915 11.770 1.960 ;
      RECT 8.105 1.960 11.815 2.160 ;
      RECT 8.150 2.160 8.350 2.205 ;
      RECT 11.570 2.160 11.770 2.205 ;
      RECT 1.310 2.235 1.510 2.280 ;
      RECT 3.590 2.235 3.790 2.280 ;
      RECT 5.300 2.235 5.500 2.280 ;
      RECT 1.265 2.280 5.545 2.480 ;
      RECT 1.310 2.480 1.510 2.525 ;
      RECT 3.590 2.480 3.790 2.525 ;
      RECT 5.300 2.480 5.500 2.525 ;
      RECT 7.580 2.370 7.780 2.415 ;
      RECT 15.560 2.370 15.760 2.415 ;
      RECT 7.535 2.415 15.805 2.615 ;
      RECT 7.580 2.615 7.780 2.660 ;
      RECT 15.560 2.615 15.760 2.660 ;
      RECT 0.740 2.690 0.940 2.735 ;
      RECT 2.450 2.690 2.650 2.735 ;
      RECT 4.730 2.690 4.930 2.735 ;
      RECT 0.695 2.735 4.975 2.935 ;
      RECT 0.740 2.935 0.940 2.980 ;
      RECT 2.450 2.935 2.650 2.980 ;
      RECT 4.730 2.935 4.930 2.980 ;
      RECT 5.870 2.735 6.070 3.050 ;
      RECT 16.130 2.735 16.330 3.050 ;
      RECT 5.870 3.050 16.330 3.250 ;
  END
END attune_srpl_fa_x1
