# written by attune build from attune_srpl_fa_x1 in attune_srpl_fa_x1.gds
MACRO attune_srpl_fa_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN attune_srpl_fa_x1 0 0 ;
  SIZE 21.120 BY 3.360 ;
  SYMMETRY X Y ;
  SITE attune_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.495 1.115 9.705 1.180 ;
        RECT 9.495 1.180 10.075 1.340 ;
        RECT 9.495 1.340 9.705 1.405 ;
      LAYER Via1 ;
        RECT 9.505 1.165 9.695 1.355 ;
        RECT 8.545 1.585 8.735 1.775 ;
      LAYER Metal2 ;
        RECT 8.540 1.160 9.745 1.360 ;
        RECT 8.540 1.360 8.740 1.825 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 2.375 3.945 2.825 ;
      LAYER Via1 ;
        RECT 4.225 1.585 4.415 1.775 ;
        RECT 3.745 2.425 3.935 2.615 ;
        RECT 6.715 2.425 6.905 2.615 ;
      LAYER Metal2 ;
        RECT 4.175 1.580 4.465 1.780 ;
        RECT 4.220 1.780 4.420 2.420 ;
        RECT 3.695 2.420 4.420 2.620 ;
        RECT 5.660 2.420 6.955 2.620 ;
        RECT 4.220 2.620 4.420 2.840 ;
        RECT 5.660 2.620 5.860 2.840 ;
        RECT 4.220 2.840 5.860 3.040 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.935 1.115 7.305 1.405 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.080 0.760 8.315 1.115 ;
        RECT 8.055 1.115 8.315 1.180 ;
        RECT 8.055 1.180 8.365 1.340 ;
        RECT 8.055 1.340 8.265 1.405 ;
    END
  END B_N
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.215 2.375 16.425 2.825 ;
      LAYER Via1 ;
        RECT 15.835 0.745 16.025 0.935 ;
        RECT 10.990 1.165 11.180 1.355 ;
        RECT 16.225 2.425 16.415 2.615 ;
      LAYER Metal2 ;
        RECT 15.785 0.740 16.900 0.940 ;
        RECT 10.940 1.160 12.580 1.360 ;
        RECT 12.380 1.360 12.580 2.000 ;
        RECT 12.380 2.000 13.540 2.200 ;
        RECT 13.340 2.200 13.540 2.420 ;
        RECT 16.700 0.940 16.900 2.420 ;
        RECT 13.340 2.420 16.900 2.620 ;
    END
  END CI
  PIN CI_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.775 0.695 14.985 1.180 ;
        RECT 14.660 1.180 14.985 1.340 ;
        RECT 14.775 1.340 14.985 1.405 ;
      LAYER Via1 ;
        RECT 5.290 0.745 5.480 0.935 ;
        RECT 14.785 1.165 14.975 1.355 ;
      LAYER Metal2 ;
        RECT 5.660 0.320 14.980 0.520 ;
        RECT 5.660 0.520 5.860 0.740 ;
        RECT 5.240 0.740 5.860 0.940 ;
        RECT 14.780 0.520 14.980 1.160 ;
        RECT 14.735 1.160 15.025 1.360 ;
    END
  END CI_N
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 20.360 1.180 20.620 1.340 ;
        RECT 20.410 1.340 20.570 2.020 ;
        RECT 20.360 2.020 20.620 2.280 ;
        RECT 20.410 2.280 20.620 2.375 ;
        RECT 20.410 2.375 20.745 2.600 ;
        RECT 20.535 2.600 20.745 2.665 ;
    END
  END S
  PIN S_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.225 1.180 17.485 1.340 ;
        RECT 17.275 1.340 17.435 2.020 ;
        RECT 17.200 2.020 17.485 2.280 ;
        RECT 17.200 2.280 17.385 2.375 ;
        RECT 17.175 2.375 17.385 2.665 ;
    END
  END S_N
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.120 1.180 2.380 1.340 ;
        RECT 2.170 1.340 2.330 2.020 ;
        RECT 2.120 2.020 2.380 2.280 ;
        RECT 2.170 2.280 2.380 2.375 ;
        RECT 2.170 2.375 2.505 2.600 ;
        RECT 2.295 2.600 2.505 2.665 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 0.535 2.025 0.985 ;
      LAYER Via1 ;
        RECT 1.825 0.745 2.015 0.935 ;
        RECT 0.160 1.165 0.350 1.355 ;
      LAYER Metal2 ;
        RECT 1.775 0.740 2.065 0.940 ;
        RECT 1.820 0.940 2.020 1.160 ;
        RECT 0.110 1.160 2.020 1.360 ;
    END
  END CO_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.695 2.120 0.955 2.280 ;
        RECT 2.690 2.120 2.950 2.280 ;
        RECT 12.380 2.120 12.640 2.280 ;
        RECT 17.795 2.120 18.055 2.280 ;
        RECT 19.790 2.120 20.050 2.280 ;
        RECT 0.745 2.280 0.905 3.205 ;
        RECT 2.740 2.280 2.900 3.205 ;
        RECT 12.430 2.280 12.590 3.205 ;
        RECT 17.845 2.280 18.005 3.205 ;
        RECT 19.840 2.280 20.000 3.205 ;
        RECT 0.000 3.205 21.120 3.515 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.155 21.120 0.155 ;
        RECT 0.745 0.155 0.905 1.180 ;
        RECT 2.740 0.155 2.900 1.180 ;
        RECT 12.430 0.155 12.590 1.180 ;
        RECT 17.845 0.155 18.005 1.180 ;
        RECT 19.840 0.155 20.000 1.180 ;
        RECT 0.695 1.180 0.955 1.340 ;
        RECT 2.690 1.180 2.950 1.340 ;
        RECT 12.380 1.180 12.640 1.340 ;
        RECT 17.795 1.180 18.055 1.340 ;
        RECT 19.790 1.180 20.050 1.340 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 9.975 1.535 10.185 1.825 ;
      RECT 8.440 2.020 10.360 2.180 ;
      RECT 8.535 0.760 10.595 0.920 ;
      RECT 14.115 0.955 14.325 1.180 ;
      RECT 14.090 1.180 14.350 1.340 ;
      RECT 14.115 1.340 14.325 1.405 ;
      RECT 13.000 0.760 13.730 0.920 ;
      RECT 13.000 0.920 13.160 1.180 ;
      RECT 12.950 1.180 13.210 1.340 ;
      RECT 13.570 0.920 13.730 1.600 ;
      RECT 13.570 1.600 15.775 1.760 ;
      RECT 12.950 2.020 13.210 2.280 ;
      RECT 12.950 2.280 13.325 2.375 ;
      RECT 12.855 2.375 13.325 2.440 ;
      RECT 13.570 1.760 13.730 2.440 ;
      RECT 12.855 2.440 13.730 2.600 ;
      RECT 12.855 2.600 13.065 2.665 ;
      RECT 14.970 1.955 15.180 2.020 ;
      RECT 14.945 2.020 15.205 2.180 ;
      RECT 14.970 2.180 15.180 2.405 ;
      RECT 15.825 0.695 16.035 0.985 ;
      RECT 15.850 0.985 16.010 1.180 ;
      RECT 15.800 1.180 16.060 1.340 ;
      RECT 19.815 1.535 20.025 1.550 ;
      RECT 19.615 1.550 20.225 1.810 ;
      RECT 19.815 1.810 20.025 1.825 ;
      RECT 18.390 0.695 18.600 0.985 ;
      RECT 18.415 0.985 18.575 1.180 ;
      RECT 18.365 1.180 18.625 1.340 ;
      RECT 18.415 1.340 18.575 2.020 ;
      RECT 18.365 2.020 18.625 2.280 ;
      RECT 15.825 1.955 16.035 2.020 ;
      RECT 15.825 2.020 16.345 2.180 ;
      RECT 15.825 2.180 16.035 2.245 ;
      RECT 11.835 0.695 12.045 0.985 ;
      RECT 11.860 0.985 12.020 1.180 ;
      RECT 17.655 1.535 17.865 1.550 ;
      RECT 17.620 1.550 17.865 1.600 ;
      RECT 18.070 1.550 18.230 1.600 ;
      RECT 17.620 1.600 18.230 1.760 ;
      RECT 17.620 1.760 17.865 1.810 ;
      RECT 18.070 1.760 18.230 1.810 ;
      RECT 17.655 1.810 17.865 1.825 ;
      RECT 17.175 0.695 17.385 0.760 ;
      RECT 16.420 0.760 17.385 0.920 ;
      RECT 17.175 0.920 17.385 0.985 ;
      RECT 16.420 0.920 16.580 1.180 ;
      RECT 16.240 1.180 16.630 1.340 ;
      RECT 16.240 1.340 16.400 1.535 ;
      RECT 16.215 1.535 16.425 1.825 ;
      RECT 11.415 1.955 11.625 2.020 ;
      RECT 11.415 2.020 12.070 2.180 ;
      RECT 11.415 2.180 11.625 2.245 ;
      RECT 11.810 2.180 12.070 2.280 ;
      RECT 10.670 1.600 10.930 1.760 ;
      RECT 10.720 1.760 10.880 2.375 ;
      RECT 10.695 2.375 10.905 2.665 ;
      RECT 11.810 1.180 12.070 1.340 ;
      RECT 10.435 0.920 10.595 1.180 ;
      RECT 10.385 1.180 10.645 1.340 ;
      RECT 19.220 1.180 19.480 1.340 ;
      RECT 19.270 1.340 19.430 2.020 ;
      RECT 19.220 2.020 19.480 2.280 ;
      RECT 19.245 2.280 19.455 2.665 ;
      RECT 10.980 0.955 11.190 1.180 ;
      RECT 10.955 1.180 11.215 1.340 ;
      RECT 10.980 1.340 11.190 1.405 ;
      RECT 15.255 0.695 15.465 0.985 ;
      RECT 15.280 0.985 15.440 1.180 ;
      RECT 15.230 1.180 15.490 1.340 ;
      RECT 11.895 1.535 12.105 1.600 ;
      RECT 11.895 1.600 12.355 1.760 ;
      RECT 11.895 1.760 12.105 1.825 ;
      RECT 12.855 1.535 13.065 1.600 ;
      RECT 12.665 1.600 13.065 1.760 ;
      RECT 12.855 1.760 13.065 1.825 ;
      RECT 8.440 2.180 8.600 2.440 ;
      RECT 7.575 2.440 8.600 2.600 ;
      RECT 7.575 2.600 7.785 2.665 ;
      RECT 7.585 0.920 7.745 1.180 ;
      RECT 7.535 1.180 7.795 1.340 ;
      RECT 5.875 0.920 6.035 1.955 ;
      RECT 4.400 2.020 4.660 2.180 ;
      RECT 5.850 1.955 6.060 2.245 ;
      RECT 4.450 2.180 4.610 2.440 ;
      RECT 5.875 2.245 6.035 2.440 ;
      RECT 4.115 1.180 4.375 1.340 ;
      RECT 4.165 1.340 4.325 1.535 ;
      RECT 4.165 1.535 4.425 1.760 ;
      RECT 4.215 1.760 4.425 1.825 ;
      RECT 4.450 2.440 6.035 2.600 ;
      RECT 0.125 1.180 0.385 1.340 ;
      RECT 0.150 1.340 0.360 1.405 ;
      RECT 0.175 1.405 0.335 2.020 ;
      RECT 4.215 0.695 4.425 0.760 ;
      RECT 4.215 0.760 4.895 0.920 ;
      RECT 4.215 0.920 4.425 0.985 ;
      RECT 4.735 0.920 4.895 1.180 ;
      RECT 4.685 1.180 4.945 1.340 ;
      RECT 8.675 1.180 9.200 1.340 ;
      RECT 9.040 1.340 9.200 1.535 ;
      RECT 3.285 1.115 3.495 1.180 ;
      RECT 3.260 1.180 3.520 1.340 ;
      RECT 3.285 1.340 3.495 1.405 ;
      RECT 3.310 1.405 3.470 2.020 ;
      RECT 3.260 2.020 3.520 2.280 ;
      RECT 3.260 2.280 3.470 2.375 ;
      RECT 3.255 2.375 3.470 2.600 ;
      RECT 3.255 2.600 3.465 2.665 ;
      RECT 9.015 1.535 9.225 1.825 ;
      RECT 0.125 2.020 0.385 2.280 ;
      RECT 1.265 1.180 1.525 1.340 ;
      RECT 8.535 0.695 8.745 0.760 ;
      RECT 2.715 1.535 2.925 1.550 ;
      RECT 8.535 0.920 8.745 0.985 ;
      RECT 2.515 1.550 3.125 1.810 ;
      RECT 2.715 1.810 2.925 1.825 ;
      RECT 6.680 2.020 8.080 2.180 ;
      RECT 6.730 2.180 6.890 2.375 ;
      RECT 6.705 2.375 6.915 2.665 ;
      RECT 1.315 1.340 1.475 1.955 ;
      RECT 1.290 1.955 1.500 2.020 ;
      RECT 1.265 2.020 1.525 2.280 ;
      RECT 4.995 1.535 5.205 1.600 ;
      RECT 4.970 1.600 5.230 1.760 ;
      RECT 4.995 1.760 5.205 1.985 ;
      RECT 0.720 1.535 0.930 1.550 ;
      RECT 5.280 0.695 5.490 0.985 ;
      RECT 5.305 0.985 5.465 1.180 ;
      RECT 5.255 1.180 5.515 1.340 ;
      RECT 6.395 1.180 6.655 1.340 ;
      RECT 6.445 1.340 6.605 1.535 ;
      RECT 6.420 1.535 6.630 1.825 ;
      RECT 8.535 1.535 8.745 1.600 ;
      RECT 7.250 1.600 8.745 1.760 ;
      RECT 8.535 1.760 8.745 1.825 ;
      RECT 0.520 1.550 1.130 1.810 ;
      RECT 0.720 1.810 0.930 1.825 ;
      RECT 0.150 1.115 0.360 1.180 ;
      RECT 10.000 1.825 10.160 2.020 ;
      RECT 5.875 0.760 7.745 0.920 ;
      RECT 7.575 2.375 7.785 2.440 ;
    LAYER Via1 ;
      RECT 4.225 0.745 4.415 0.935 ;
      RECT 8.545 0.745 8.735 0.935 ;
      RECT 11.845 0.745 12.035 0.935 ;
      RECT 15.265 0.745 15.455 0.935 ;
      RECT 17.185 0.745 17.375 0.935 ;
      RECT 18.400 0.745 18.590 0.935 ;
      RECT 3.295 1.165 3.485 1.355 ;
      RECT 14.125 1.165 14.315 1.355 ;
      RECT 0.730 1.585 0.920 1.775 ;
      RECT 2.725 1.585 2.915 1.775 ;
      RECT 5.005 1.585 5.195 1.775 ;
      RECT 6.430 1.585 6.620 1.775 ;
      RECT 9.025 1.585 9.215 1.775 ;
      RECT 9.985 1.585 10.175 1.775 ;
      RECT 11.905 1.585 12.095 1.775 ;
      RECT 12.865 1.585 13.055 1.775 ;
      RECT 16.225 1.585 16.415 1.775 ;
      RECT 17.665 1.585 17.855 1.775 ;
      RECT 19.825 1.585 20.015 1.775 ;
      RECT 1.300 2.005 1.490 2.195 ;
      RECT 5.860 2.005 6.050 2.195 ;
      RECT 11.425 2.005 11.615 2.195 ;
      RECT 14.980 2.005 15.170 2.195 ;
      RECT 15.835 2.005 16.025 2.195 ;
      RECT 3.265 2.425 3.455 2.615 ;
      RECT 7.585 2.425 7.775 2.615 ;
      RECT 10.705 2.425 10.895 2.615 ;
      RECT 12.865 2.425 13.055 2.615 ;
      RECT 19.255 2.425 19.445 2.615 ;
    LAYER Metal2 ;
      RECT 6.140 0.740 8.785 0.940 ;
      RECT 6.140 0.940 6.340 1.160 ;
      RECT 3.245 1.160 6.340 1.360 ;
      RECT 14.075 1.160 14.500 1.360 ;
      RECT 14.300 1.360 14.500 1.580 ;
      RECT 14.300 1.580 16.465 1.780 ;
      RECT 15.260 0.320 20.260 0.520 ;
      RECT 15.260 0.520 15.460 0.740 ;
      RECT 18.140 0.520 18.340 0.740 ;
      RECT 15.215 0.740 15.505 0.940 ;
      RECT 18.140 0.740 18.640 0.940 ;
      RECT 20.060 0.520 20.260 1.580 ;
      RECT 19.775 1.580 20.260 1.780 ;
      RECT 10.460 0.740 13.060 0.940 ;
      RECT 9.980 1.535 10.180 1.580 ;
      RECT 10.460 0.940 10.660 1.580 ;
      RECT 12.860 0.940 13.060 1.580 ;
      RECT 12.815 1.580 14.020 1.780 ;
      RECT 9.980 1.580 11.620 1.780 ;
      RECT 9.980 1.780 10.180 1.825 ;
      RECT 11.420 1.780 11.620 2.000 ;
      RECT 13.820 1.780 14.020 2.000 ;
      RECT 11.375 2.000 11.665 2.200 ;
      RECT 13.820 2.000 16.075 2.200 ;
      RECT 2.300 0.320 4.420 0.520 ;
      RECT 4.220 0.520 4.420 0.740 ;
      RECT 4.175 0.740 4.465 0.940 ;
      RECT 2.300 0.520 2.500 1.580 ;
      RECT 1.820 1.580 2.965 1.780 ;
      RECT 1.295 1.955 1.495 2.000 ;
      RECT 1.820 1.780 2.020 2.000 ;
      RECT 1.295 2.000 2.020 2.200 ;
      RECT 1.295 2.200 1.495 2.245 ;
      RECT 5.810 2.000 7.780 2.200 ;
      RECT 7.580 2.200 7.780 2.420 ;
      RECT 7.535 2.420 7.825 2.620 ;
      RECT 17.135 0.740 17.425 0.940 ;
      RECT 17.180 0.940 17.380 1.580 ;
      RECT 17.180 1.580 17.905 1.780 ;
      RECT 17.660 1.780 17.860 2.420 ;
      RECT 17.660 2.420 19.495 2.620 ;
      RECT 0.380 1.580 0.970 1.780 ;
      RECT 3.260 2.375 3.460 2.650 ;
      RECT 0.380 1.780 0.580 2.840 ;
      RECT 3.130 2.650 3.460 2.840 ;
      RECT 0.380 2.840 3.460 3.040 ;
      RECT 4.955 1.580 8.260 1.780 ;
      RECT 8.975 1.580 9.265 1.780 ;
      RECT 11.855 1.580 12.145 1.780 ;
      RECT 8.060 1.780 8.260 2.420 ;
      RECT 9.020 1.780 9.220 2.420 ;
      RECT 8.060 2.420 10.945 2.620 ;
      RECT 12.815 2.420 13.105 2.620 ;
      RECT 10.460 2.620 10.660 2.840 ;
      RECT 11.900 1.780 12.100 2.840 ;
      RECT 12.860 2.620 13.060 2.840 ;
      RECT 10.460 2.840 13.060 3.040 ;
  END
END attune_srpl_fa_x1
