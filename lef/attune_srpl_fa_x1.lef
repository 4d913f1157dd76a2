# written by attune build from attune_srpl_fa_x1 in attune_srpl_fa_x1.gds
MACRO attune_srpl_fa_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN attune_srpl_fa_x1 0 0 ;
  SIZE 23.040 BY 3.360 ;
  SYMMETRY X Y ;
  SITE attune_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.655 0.695 5.865 0.760 ;
        RECT 5.655 0.760 6.035 0.985 ;
        RECT 5.875 0.985 6.035 1.180 ;
        RECT 5.825 1.180 6.320 1.340 ;
        RECT 6.160 1.340 6.320 1.600 ;
        RECT 6.160 1.600 8.935 1.760 ;
        RECT 7.300 1.760 7.760 2.180 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.455 0.695 10.665 0.985 ;
        RECT 10.480 0.985 10.640 1.180 ;
        RECT 10.000 1.180 11.215 1.340 ;
        RECT 10.000 1.340 10.160 2.020 ;
        RECT 8.105 2.020 10.160 2.180 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.495 0.695 9.705 0.760 ;
        RECT 9.010 0.760 9.705 0.920 ;
        RECT 9.495 0.920 9.705 0.985 ;
        RECT 9.010 0.920 9.170 1.180 ;
        RECT 8.960 1.180 9.220 1.340 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.575 0.695 7.785 0.760 ;
        RECT 7.575 0.760 8.030 0.985 ;
        RECT 7.870 0.985 8.030 1.180 ;
        RECT 7.820 1.180 8.080 1.340 ;
    END
  END B_N
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.165 0.760 4.895 0.920 ;
        RECT 4.735 0.920 4.895 1.180 ;
        RECT 4.685 1.180 4.945 1.340 ;
        RECT 4.165 0.920 4.325 2.375 ;
        RECT 4.165 2.375 4.425 2.440 ;
        RECT 11.415 2.375 11.625 2.440 ;
        RECT 4.165 2.440 11.625 2.600 ;
        RECT 4.215 2.600 4.425 2.665 ;
        RECT 11.415 2.600 11.625 2.665 ;
      LAYER Via1 ;
        RECT 10.945 0.745 11.135 0.935 ;
        RECT 16.225 0.745 16.415 0.935 ;
        RECT 12.865 0.745 13.055 0.935 ;
        RECT 11.425 2.425 11.615 2.615 ;
      LAYER Metal2 ;
        RECT 12.815 0.740 16.465 0.940 ;
        RECT 10.895 0.740 11.185 0.940 ;
        RECT 10.940 0.940 11.140 1.580 ;
        RECT 10.940 1.580 11.620 1.780 ;
        RECT 11.420 1.780 11.620 2.420 ;
        RECT 11.375 2.420 11.665 2.620 ;
    END
  END CI
  PIN CI_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 22.455 0.535 22.665 0.985 ;
      LAYER Via1 ;
        RECT 22.465 0.745 22.655 0.935 ;
        RECT 12.385 1.165 12.575 1.355 ;
        RECT 17.185 1.165 17.375 1.355 ;
      LAYER Metal2 ;
        RECT 12.380 0.320 22.660 0.520 ;
        RECT 22.460 0.520 22.660 0.740 ;
        RECT 22.415 0.740 22.705 0.940 ;
        RECT 12.380 0.520 12.580 1.160 ;
        RECT 17.180 0.520 17.380 1.160 ;
        RECT 12.335 1.160 12.625 1.360 ;
        RECT 17.135 1.160 17.425 1.360 ;
    END
  END CI_N
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 22.355 1.180 22.615 1.340 ;
        RECT 22.405 1.340 22.565 2.020 ;
        RECT 22.355 2.020 22.640 2.280 ;
        RECT 22.455 2.280 22.640 2.375 ;
        RECT 22.455 2.375 22.665 2.665 ;
    END
  END S
  PIN S_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.135 2.375 18.345 2.825 ;
      LAYER Via1 ;
        RECT 18.145 2.425 18.335 2.615 ;
        RECT 20.110 2.425 20.300 2.615 ;
      LAYER Metal2 ;
        RECT 18.095 2.420 20.350 2.620 ;
    END
  END S_N
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 2.375 2.025 2.825 ;
      LAYER Via1 ;
        RECT 0.160 2.425 0.350 2.615 ;
        RECT 1.825 2.425 2.015 2.615 ;
      LAYER Metal2 ;
        RECT 1.340 2.000 2.020 2.200 ;
        RECT 1.340 2.200 1.540 2.420 ;
        RECT 1.820 2.200 2.020 2.420 ;
        RECT 0.110 2.420 1.540 2.620 ;
        RECT 1.775 2.420 2.065 2.620 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.545 1.180 3.805 1.340 ;
        RECT 3.595 1.340 3.755 2.020 ;
        RECT 3.545 2.020 3.920 2.245 ;
        RECT 3.545 2.245 3.945 2.280 ;
        RECT 3.735 2.280 3.945 2.665 ;
    END
  END CO_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.695 2.120 0.955 2.280 ;
        RECT 2.975 2.120 3.235 2.280 ;
        RECT 13.805 2.120 14.065 2.280 ;
        RECT 19.505 2.120 19.765 2.280 ;
        RECT 21.785 2.120 22.045 2.280 ;
        RECT 0.745 2.280 0.905 3.205 ;
        RECT 3.025 2.280 3.185 3.205 ;
        RECT 13.855 2.280 14.015 3.205 ;
        RECT 19.555 2.280 19.715 3.205 ;
        RECT 21.835 2.280 21.995 3.205 ;
        RECT 0.000 3.205 23.040 3.515 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.155 23.040 0.155 ;
        RECT 0.745 0.155 0.905 1.180 ;
        RECT 3.025 0.155 3.185 1.180 ;
        RECT 13.855 0.155 14.015 1.180 ;
        RECT 19.555 0.155 19.715 1.180 ;
        RECT 21.835 0.155 21.995 1.180 ;
        RECT 0.695 1.180 0.955 1.340 ;
        RECT 2.975 1.180 3.235 1.340 ;
        RECT 13.805 1.180 14.065 1.340 ;
        RECT 19.505 1.180 19.765 1.340 ;
        RECT 21.785 1.180 22.045 1.340 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 10.935 0.760 13.065 0.920 ;
      RECT 10.935 2.020 12.020 2.180 ;
      RECT 10.435 1.600 12.590 1.760 ;
      RECT 20.075 1.180 20.335 1.340 ;
      RECT 20.125 1.340 20.285 2.020 ;
      RECT 20.075 2.020 20.335 2.280 ;
      RECT 20.100 2.280 20.310 2.665 ;
      RECT 17.795 1.180 18.290 1.340 ;
      RECT 18.130 1.340 18.290 1.535 ;
      RECT 18.105 1.535 18.315 1.825 ;
      RECT 18.130 1.825 18.290 2.020 ;
      RECT 17.560 2.020 18.290 2.180 ;
      RECT 17.560 2.180 17.720 2.375 ;
      RECT 17.535 2.375 17.745 2.665 ;
      RECT 14.400 0.955 14.610 1.180 ;
      RECT 14.375 1.180 14.635 1.340 ;
      RECT 14.400 1.340 14.610 1.405 ;
      RECT 14.090 1.600 15.440 1.760 ;
      RECT 15.800 2.020 16.060 2.180 ;
      RECT 16.940 2.020 17.200 2.180 ;
      RECT 15.280 1.760 15.440 2.375 ;
      RECT 15.255 2.375 15.465 2.440 ;
      RECT 15.850 2.180 16.010 2.440 ;
      RECT 16.990 2.180 17.150 2.440 ;
      RECT 15.255 2.440 17.150 2.600 ;
      RECT 15.255 2.600 15.465 2.665 ;
      RECT 15.735 1.535 15.945 1.600 ;
      RECT 16.680 1.535 16.890 1.600 ;
      RECT 15.735 1.600 16.890 1.760 ;
      RECT 15.735 1.760 15.945 1.825 ;
      RECT 16.680 1.760 16.890 1.825 ;
      RECT 14.400 1.955 14.610 2.020 ;
      RECT 14.375 2.020 14.635 2.440 ;
      RECT 18.960 0.695 19.170 0.760 ;
      RECT 16.705 0.760 19.170 0.920 ;
      RECT 18.960 0.920 19.170 0.985 ;
      RECT 16.705 0.920 16.865 1.180 ;
      RECT 18.985 0.985 19.145 1.180 ;
      RECT 16.655 1.180 16.915 1.340 ;
      RECT 18.935 1.180 19.195 1.340 ;
      RECT 18.985 1.340 19.145 2.020 ;
      RECT 18.935 2.020 19.195 2.280 ;
      RECT 16.215 0.695 16.425 0.985 ;
      RECT 16.240 0.985 16.400 1.180 ;
      RECT 16.085 1.180 16.400 1.340 ;
      RECT 12.855 0.695 13.065 0.760 ;
      RECT 12.375 1.115 12.585 1.180 ;
      RECT 12.855 0.920 13.065 0.985 ;
      RECT 17.175 1.115 17.385 1.180 ;
      RECT 17.175 1.180 17.595 1.340 ;
      RECT 17.175 1.340 17.385 1.405 ;
      RECT 11.415 1.115 11.785 1.405 ;
      RECT 12.880 1.180 13.495 1.340 ;
      RECT 12.880 1.340 13.040 2.020 ;
      RECT 12.095 1.180 12.585 1.340 ;
      RECT 12.880 2.020 13.495 2.180 ;
      RECT 13.235 2.180 13.495 2.280 ;
      RECT 12.880 2.180 13.040 2.375 ;
      RECT 11.860 2.180 12.020 2.440 ;
      RECT 12.855 2.375 13.065 2.440 ;
      RECT 11.860 2.440 13.065 2.600 ;
      RECT 12.855 2.600 13.065 2.665 ;
      RECT 15.255 1.115 15.465 1.180 ;
      RECT 15.255 1.180 15.775 1.340 ;
      RECT 15.255 1.340 15.465 1.405 ;
      RECT 13.335 1.535 13.545 1.600 ;
      RECT 13.335 1.600 13.780 1.760 ;
      RECT 13.335 1.760 13.545 1.825 ;
      RECT 17.535 1.535 17.905 1.600 ;
      RECT 17.510 1.600 17.905 1.760 ;
      RECT 17.535 1.760 17.905 1.825 ;
      RECT 19.530 1.535 19.740 1.550 ;
      RECT 19.330 1.550 19.940 1.810 ;
      RECT 19.530 1.810 19.740 1.825 ;
      RECT 21.215 1.180 21.475 1.340 ;
      RECT 21.265 1.340 21.425 1.955 ;
      RECT 21.240 1.955 21.450 2.020 ;
      RECT 21.215 2.020 21.475 2.280 ;
      RECT 21.975 1.535 22.185 1.550 ;
      RECT 21.610 1.550 21.770 1.600 ;
      RECT 21.975 1.550 22.220 1.600 ;
      RECT 21.610 1.600 22.220 1.760 ;
      RECT 21.610 1.760 21.770 1.810 ;
      RECT 21.975 1.760 22.220 1.810 ;
      RECT 21.975 1.810 22.185 1.825 ;
      RECT 12.375 1.340 12.585 1.405 ;
      RECT 12.430 1.760 12.590 1.955 ;
      RECT 12.405 1.955 12.615 2.245 ;
      RECT 5.200 0.985 5.360 1.180 ;
      RECT 5.200 1.180 5.515 1.340 ;
      RECT 6.615 1.340 6.825 1.405 ;
      RECT 7.095 1.340 7.305 1.405 ;
      RECT 1.775 1.340 2.065 1.365 ;
      RECT 10.935 1.955 11.145 2.020 ;
      RECT 2.430 1.340 2.640 1.405 ;
      RECT 2.455 1.405 2.615 2.020 ;
      RECT 2.405 2.020 2.665 2.280 ;
      RECT 10.935 2.180 11.145 2.245 ;
      RECT 1.775 1.155 2.065 1.180 ;
      RECT 2.430 1.115 2.640 1.180 ;
      RECT 1.775 1.180 2.665 1.340 ;
      RECT 0.125 1.180 0.385 1.340 ;
      RECT 0.175 1.340 0.335 2.020 ;
      RECT 5.175 1.535 5.385 1.600 ;
      RECT 0.855 1.535 1.065 1.550 ;
      RECT 0.520 1.550 1.130 1.810 ;
      RECT 0.855 1.810 1.065 1.825 ;
      RECT 9.520 1.180 9.790 1.340 ;
      RECT 9.520 1.340 9.680 1.535 ;
      RECT 9.495 1.535 9.705 1.825 ;
      RECT 3.000 1.535 3.210 1.550 ;
      RECT 2.800 1.550 3.410 1.810 ;
      RECT 3.000 1.810 3.210 1.825 ;
      RECT 4.970 1.600 5.385 1.760 ;
      RECT 5.175 1.760 5.385 1.825 ;
      RECT 8.535 0.955 8.745 1.180 ;
      RECT 8.390 1.180 8.745 1.340 ;
      RECT 8.535 1.340 8.745 1.405 ;
      RECT 0.125 2.020 0.385 2.280 ;
      RECT 0.150 2.280 0.360 2.665 ;
      RECT 6.615 1.115 6.825 1.180 ;
      RECT 10.935 0.695 11.145 0.760 ;
      RECT 7.095 1.115 7.305 1.180 ;
      RECT 6.615 1.180 7.510 1.340 ;
      RECT 10.935 0.920 11.145 0.985 ;
      RECT 5.175 0.695 5.385 0.985 ;
      RECT 1.335 0.695 1.545 0.760 ;
      RECT 1.315 0.760 1.545 0.985 ;
      RECT 1.315 0.985 1.475 1.180 ;
      RECT 1.265 1.180 1.525 1.340 ;
      RECT 1.315 1.340 1.475 1.600 ;
      RECT 1.820 1.575 2.110 1.600 ;
      RECT 1.315 1.600 2.110 1.760 ;
      RECT 1.820 1.760 2.110 1.785 ;
      RECT 1.315 1.760 1.475 2.020 ;
      RECT 1.265 2.020 1.525 2.280 ;
      RECT 6.705 1.955 6.915 2.020 ;
      RECT 10.435 1.760 10.595 1.955 ;
      RECT 5.540 2.020 6.915 2.180 ;
      RECT 10.410 1.955 10.620 2.245 ;
      RECT 6.705 2.180 6.915 2.245 ;
    LAYER Via1 ;
      RECT 1.345 0.745 1.535 0.935 ;
      RECT 5.185 0.745 5.375 0.935 ;
      RECT 18.970 0.745 19.160 0.935 ;
      RECT 1.825 1.165 2.015 1.355 ;
      RECT 2.440 1.165 2.630 1.355 ;
      RECT 6.625 1.165 6.815 1.355 ;
      RECT 7.105 1.165 7.295 1.355 ;
      RECT 8.545 1.165 8.735 1.355 ;
      RECT 11.425 1.165 11.615 1.355 ;
      RECT 14.410 1.165 14.600 1.355 ;
      RECT 15.265 1.165 15.455 1.355 ;
      RECT 0.865 1.585 1.055 1.775 ;
      RECT 1.870 1.585 2.060 1.775 ;
      RECT 3.010 1.585 3.200 1.775 ;
      RECT 5.185 1.585 5.375 1.775 ;
      RECT 9.505 1.585 9.695 1.775 ;
      RECT 13.345 1.585 13.535 1.775 ;
      RECT 15.745 1.585 15.935 1.775 ;
      RECT 16.690 1.585 16.880 1.775 ;
      RECT 17.545 1.585 17.735 1.775 ;
      RECT 18.115 1.585 18.305 1.775 ;
      RECT 19.540 1.585 19.730 1.775 ;
      RECT 21.985 1.585 22.175 1.775 ;
      RECT 6.715 2.005 6.905 2.195 ;
      RECT 10.420 2.005 10.610 2.195 ;
      RECT 10.945 2.005 11.135 2.195 ;
      RECT 12.415 2.005 12.605 2.195 ;
      RECT 14.410 2.005 14.600 2.195 ;
      RECT 21.250 2.005 21.440 2.195 ;
      RECT 12.865 2.425 13.055 2.615 ;
      RECT 15.265 2.425 15.455 2.615 ;
      RECT 17.545 2.425 17.735 2.615 ;
    LAYER Metal2 ;
      RECT 1.340 0.320 5.380 0.520 ;
      RECT 1.340 0.520 1.540 0.740 ;
      RECT 5.180 0.520 5.380 0.740 ;
      RECT 1.295 0.740 1.585 0.940 ;
      RECT 5.135 0.740 5.425 0.940 ;
      RECT 1.340 1.160 2.065 1.360 ;
      RECT 1.340 1.360 1.540 1.580 ;
      RECT 0.815 1.580 1.540 1.780 ;
      RECT 1.820 1.580 3.250 1.780 ;
      RECT 16.640 1.580 17.785 1.780 ;
      RECT 18.920 0.740 22.180 0.940 ;
      RECT 21.980 0.940 22.180 1.580 ;
      RECT 21.935 1.580 22.225 1.780 ;
      RECT 8.060 0.320 9.220 0.520 ;
      RECT 6.140 1.160 7.345 1.360 ;
      RECT 7.100 1.360 7.300 1.580 ;
      RECT 8.060 0.520 8.260 1.580 ;
      RECT 9.020 0.520 9.220 1.580 ;
      RECT 5.135 1.580 5.425 1.780 ;
      RECT 7.100 1.580 8.260 1.780 ;
      RECT 9.020 1.580 9.745 1.780 ;
      RECT 5.180 1.780 5.380 2.000 ;
      RECT 6.140 1.360 6.340 2.000 ;
      RECT 9.500 1.780 9.700 2.000 ;
      RECT 5.180 2.000 6.340 2.200 ;
      RECT 9.500 2.000 10.660 2.200 ;
      RECT 14.300 1.160 14.650 1.360 ;
      RECT 14.300 1.360 14.500 1.580 ;
      RECT 13.295 1.580 13.585 1.780 ;
      RECT 14.300 1.580 15.985 1.780 ;
      RECT 13.340 1.780 13.540 2.000 ;
      RECT 14.300 1.780 14.500 2.000 ;
      RECT 12.365 2.000 14.650 2.200 ;
      RECT 18.065 1.580 19.780 1.780 ;
      RECT 19.580 1.780 19.780 2.000 ;
      RECT 19.580 2.000 21.490 2.200 ;
      RECT 8.495 1.160 8.785 1.360 ;
      RECT 6.665 2.000 7.300 2.200 ;
      RECT 10.895 2.000 11.185 2.200 ;
      RECT 7.100 2.200 7.300 2.420 ;
      RECT 8.540 1.360 8.740 2.420 ;
      RECT 10.940 2.200 11.140 2.420 ;
      RECT 7.100 2.420 11.140 2.620 ;
      RECT 15.215 1.160 16.420 1.360 ;
      RECT 16.220 1.360 16.420 2.420 ;
      RECT 16.220 2.420 17.785 2.620 ;
      RECT 2.390 1.160 4.420 1.360 ;
      RECT 11.375 1.160 12.100 1.360 ;
      RECT 4.220 1.360 4.420 1.580 ;
      RECT 4.220 1.580 4.900 1.780 ;
      RECT 4.700 1.780 4.900 2.840 ;
      RECT 11.900 1.360 12.100 2.840 ;
      RECT 4.700 2.840 12.100 3.040 ;
      RECT 12.815 2.420 13.105 2.620 ;
      RECT 15.215 2.420 15.505 2.620 ;
      RECT 12.860 2.620 13.060 2.840 ;
      RECT 15.260 2.620 15.460 2.840 ;
      RECT 12.860 2.840 15.460 3.040 ;
  END
END attune_srpl_fa_x1
