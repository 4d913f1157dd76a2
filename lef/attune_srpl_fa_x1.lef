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
        RECT 2.270 1.570 2.530 1.730 ;
        RECT 2.320 1.730 2.480 1.955 ;
        RECT 2.255 1.955 2.545 2.245 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 1.535 3.985 1.600 ;
        RECT 7.015 1.000 7.175 1.600 ;
        RECT 3.260 1.600 7.175 1.760 ;
        RECT 3.695 1.760 3.985 1.825 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.165 1.000 4.325 1.115 ;
        RECT 4.165 1.115 4.465 1.340 ;
        RECT 4.175 1.340 4.465 1.405 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.025 1.000 3.185 1.180 ;
        RECT 2.800 1.180 3.185 1.340 ;
        RECT 2.800 1.340 2.960 1.535 ;
        RECT 2.735 1.535 3.025 1.825 ;
    END
  END B_N
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.415 0.955 11.625 1.000 ;
        RECT 11.415 1.000 11.735 1.115 ;
        RECT 11.375 1.115 11.735 1.340 ;
        RECT 11.375 1.340 11.665 1.405 ;
      LAYER Via1 ;
        RECT 6.430 0.705 6.620 0.895 ;
        RECT 11.425 1.005 11.615 1.195 ;
      LAYER Metal2 ;
        RECT 6.425 0.655 6.625 0.700 ;
        RECT 6.425 0.700 8.620 0.900 ;
        RECT 6.425 0.900 6.625 0.945 ;
        RECT 8.420 0.900 8.620 1.000 ;
        RECT 11.420 0.955 11.620 1.000 ;
        RECT 8.420 1.000 11.620 1.200 ;
        RECT 11.420 1.200 11.620 1.245 ;
    END
  END CI
  PIN CI_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.155 1.000 8.315 1.405 ;
        RECT 8.130 1.405 8.340 1.535 ;
        RECT 8.015 1.535 8.340 1.695 ;
        RECT 8.015 1.695 8.315 1.760 ;
        RECT 8.015 1.760 8.305 1.825 ;
      LAYER Via1 ;
        RECT 8.140 1.455 8.330 1.645 ;
        RECT 10.420 1.455 10.610 1.645 ;
      LAYER Metal2 ;
        RECT 8.135 1.405 8.335 1.450 ;
        RECT 8.135 1.450 10.660 1.650 ;
        RECT 8.135 1.650 8.335 1.695 ;
    END
  END CI_N
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.535 1.955 7.825 2.020 ;
        RECT 8.725 1.050 8.885 2.020 ;
        RECT 7.535 2.020 8.885 2.180 ;
        RECT 7.535 2.180 7.825 2.245 ;
        RECT 8.725 2.180 8.885 2.720 ;
    END
  END S
  PIN S_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.830 0.605 14.040 0.695 ;
        RECT 13.775 0.695 14.065 0.985 ;
        RECT 13.855 0.985 14.015 1.310 ;
      LAYER Via1 ;
        RECT 13.840 0.655 14.030 0.845 ;
        RECT 13.985 2.425 14.175 2.615 ;
      LAYER Metal2 ;
        RECT 13.835 0.605 14.035 0.650 ;
        RECT 13.835 0.650 15.175 0.850 ;
        RECT 13.835 0.850 14.035 0.895 ;
        RECT 13.980 2.375 14.180 2.420 ;
        RECT 14.975 0.850 15.175 2.420 ;
        RECT 13.980 2.420 15.175 2.620 ;
        RECT 13.980 2.620 14.180 2.665 ;
    END
  END S_N
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.425 1.050 14.585 1.115 ;
        RECT 14.255 1.115 14.585 1.155 ;
        RECT 14.255 1.155 14.650 1.365 ;
        RECT 14.255 1.365 14.545 1.405 ;
      LAYER Via1 ;
        RECT 14.410 1.165 14.600 1.355 ;
        RECT 14.410 1.955 14.600 2.145 ;
      LAYER Metal2 ;
        RECT 14.405 1.115 14.605 2.195 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.275 1.050 17.435 1.115 ;
        RECT 17.135 1.115 17.435 1.405 ;
        RECT 17.275 1.405 17.435 2.720 ;
    END
  END CO_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 2.070 0.335 3.205 ;
        RECT 1.885 2.070 2.045 3.205 ;
        RECT 9.295 2.120 9.455 3.205 ;
        RECT 13.285 2.120 13.445 3.205 ;
        RECT 14.995 2.120 15.155 3.205 ;
        RECT 16.705 2.120 16.865 3.205 ;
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
        RECT 9.295 0.155 9.455 1.310 ;
        RECT 13.285 0.155 13.445 1.310 ;
        RECT 14.995 0.155 15.155 1.310 ;
        RECT 16.705 0.155 16.865 1.310 ;
        RECT 0.175 0.155 0.335 1.410 ;
        RECT 1.885 0.155 2.045 1.410 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.720 1.855 0.930 2.145 ;
      RECT 0.745 2.145 0.905 2.330 ;
      RECT 8.805 0.395 9.095 0.420 ;
      RECT 7.585 0.420 9.095 0.580 ;
      RECT 8.805 0.580 9.095 0.605 ;
      RECT 7.585 0.580 7.745 1.260 ;
      RECT 9.865 1.000 10.025 2.020 ;
      RECT 10.795 1.995 11.085 2.020 ;
      RECT 9.865 2.020 11.085 2.180 ;
      RECT 10.795 2.180 11.085 2.205 ;
      RECT 9.865 2.180 10.025 2.330 ;
      RECT 2.690 0.520 5.360 0.680 ;
      RECT 5.200 0.680 5.360 0.920 ;
      RECT 5.200 0.920 5.465 1.080 ;
      RECT 5.305 1.080 5.465 1.260 ;
      RECT 15.950 1.955 16.320 2.245 ;
      RECT 16.135 2.245 16.295 2.330 ;
      RECT 14.360 1.945 14.650 2.155 ;
      RECT 14.425 2.155 14.585 2.720 ;
      RECT 7.070 2.070 7.330 2.230 ;
      RECT 7.120 2.230 7.280 2.440 ;
      RECT 8.270 2.375 8.480 2.440 ;
      RECT 7.120 2.440 8.480 2.600 ;
      RECT 8.270 2.600 8.480 2.665 ;
      RECT 16.535 1.505 16.745 1.570 ;
      RECT 16.535 1.570 17.055 1.730 ;
      RECT 16.535 1.730 16.745 1.795 ;
      RECT 13.855 2.120 14.015 2.375 ;
      RECT 13.855 2.375 14.185 2.665 ;
      RECT 13.855 2.665 14.015 2.720 ;
      RECT 11.005 1.000 11.165 1.600 ;
      RECT 11.005 1.600 11.880 1.760 ;
      RECT 12.855 1.955 13.065 2.020 ;
      RECT 12.715 2.020 13.065 2.245 ;
      RECT 11.720 1.760 11.880 2.820 ;
      RECT 12.715 2.245 12.875 2.820 ;
      RECT 10.810 2.820 12.875 2.980 ;
      RECT 15.355 0.395 15.645 0.605 ;
      RECT 15.370 0.605 15.630 0.680 ;
      RECT 15.420 0.680 15.580 1.070 ;
      RECT 15.420 1.070 15.725 1.230 ;
      RECT 15.565 1.230 15.725 1.410 ;
      RECT 15.565 2.070 15.725 2.520 ;
      RECT 15.565 2.520 16.345 2.680 ;
      RECT 10.265 2.375 10.475 2.440 ;
      RECT 11.225 2.415 11.515 2.440 ;
      RECT 10.265 2.440 11.515 2.600 ;
      RECT 11.225 2.600 11.515 2.625 ;
      RECT 10.265 2.600 10.475 2.665 ;
      RECT 6.420 0.655 6.630 0.945 ;
      RECT 6.445 0.945 6.605 1.260 ;
      RECT 1.315 2.070 1.475 2.455 ;
      RECT 1.315 2.455 1.645 2.520 ;
      RECT 0.695 2.520 1.645 2.680 ;
      RECT 1.435 2.680 1.645 2.745 ;
      RECT 12.095 1.670 12.355 1.830 ;
      RECT 12.145 1.830 12.305 2.415 ;
      RECT 12.080 2.415 12.370 2.625 ;
      RECT 3.255 2.055 3.465 2.120 ;
      RECT 3.255 2.120 4.945 2.280 ;
      RECT 3.255 2.280 3.465 2.345 ;
      RECT 2.455 1.000 2.615 1.155 ;
      RECT 2.255 1.155 2.615 1.340 ;
      RECT 2.255 1.340 2.545 1.365 ;
      RECT 3.595 1.000 3.755 1.055 ;
      RECT 3.425 1.055 3.755 1.280 ;
      RECT 3.425 1.280 3.635 1.345 ;
      RECT 4.655 0.895 4.945 1.265 ;
      RECT 12.145 0.770 13.090 0.930 ;
      RECT 12.145 0.930 12.305 1.115 ;
      RECT 11.975 1.115 12.305 1.340 ;
      RECT 11.975 1.340 12.185 1.405 ;
      RECT 1.535 1.595 1.985 1.805 ;
      RECT 5.565 0.455 5.775 0.520 ;
      RECT 5.565 0.520 6.230 0.680 ;
      RECT 5.565 0.680 5.775 0.745 ;
      RECT 10.670 0.520 11.930 0.680 ;
      RECT 0.745 1.150 0.905 1.155 ;
      RECT 0.720 1.155 0.930 1.605 ;
      RECT 0.980 0.820 1.475 0.980 ;
      RECT 1.315 0.980 1.475 1.410 ;
      RECT 15.355 1.595 15.805 1.620 ;
      RECT 15.230 1.620 15.805 1.780 ;
      RECT 15.355 1.780 15.805 1.805 ;
      RECT 12.715 1.150 12.875 1.255 ;
      RECT 12.715 1.255 13.065 1.480 ;
      RECT 12.855 1.480 13.065 1.545 ;
      RECT 5.875 1.000 6.035 1.115 ;
      RECT 5.875 1.115 6.205 1.340 ;
      RECT 5.995 1.340 6.205 1.405 ;
      RECT 10.435 1.000 10.595 1.405 ;
      RECT 10.410 1.405 10.620 1.695 ;
      RECT 16.135 1.150 16.295 1.255 ;
      RECT 16.110 1.255 16.320 1.705 ;
    LAYER Via1 ;
      RECT 8.855 0.405 9.045 0.595 ;
      RECT 15.405 0.405 15.595 0.595 ;
      RECT 5.575 0.505 5.765 0.695 ;
      RECT 4.705 0.905 4.895 1.095 ;
      RECT 3.435 1.105 3.625 1.295 ;
      RECT 2.305 1.165 2.495 1.355 ;
      RECT 6.005 1.165 6.195 1.355 ;
      RECT 11.985 1.165 12.175 1.355 ;
      RECT 0.730 1.205 0.920 1.395 ;
      RECT 12.865 1.305 13.055 1.495 ;
      RECT 16.120 1.305 16.310 1.495 ;
      RECT 16.545 1.555 16.735 1.745 ;
      RECT 1.585 1.605 1.775 1.795 ;
      RECT 15.405 1.605 15.595 1.795 ;
      RECT 0.730 1.905 0.920 2.095 ;
      RECT 10.845 2.005 11.035 2.195 ;
      RECT 12.865 2.005 13.055 2.195 ;
      RECT 16.120 2.005 16.310 2.195 ;
      RECT 3.265 2.105 3.455 2.295 ;
      RECT 8.280 2.425 8.470 2.615 ;
      RECT 10.275 2.425 10.465 2.615 ;
      RECT 11.275 2.425 11.465 2.615 ;
      RECT 12.130 2.425 12.320 2.615 ;
      RECT 1.445 2.505 1.635 2.695 ;
    LAYER Metal2 ;
      RECT 8.850 0.150 15.600 0.350 ;
      RECT 8.850 0.350 9.050 0.645 ;
      RECT 15.400 0.350 15.600 0.645 ;
      RECT 2.300 0.300 4.900 0.500 ;
      RECT 5.570 0.455 5.770 0.500 ;
      RECT 4.700 0.500 5.770 0.700 ;
      RECT 5.570 0.700 5.770 0.745 ;
      RECT 4.700 0.700 4.900 1.145 ;
      RECT 2.300 0.500 2.500 1.160 ;
      RECT 0.725 1.155 0.925 1.200 ;
      RECT 1.580 1.160 2.500 1.200 ;
      RECT 0.725 1.200 2.500 1.360 ;
      RECT 0.725 1.360 1.780 1.400 ;
      RECT 2.300 1.360 2.500 1.405 ;
      RECT 1.580 1.400 1.780 1.845 ;
      RECT 0.725 1.400 0.925 2.145 ;
      RECT 10.840 1.955 11.040 2.000 ;
      RECT 11.980 1.115 12.180 2.000 ;
      RECT 10.840 2.000 12.180 2.200 ;
      RECT 10.840 2.200 11.040 2.245 ;
      RECT 12.860 1.255 13.060 2.245 ;
      RECT 11.225 2.420 12.370 2.620 ;
      RECT 8.275 2.375 8.475 2.420 ;
      RECT 10.270 2.375 10.470 2.420 ;
      RECT 8.275 2.420 10.470 2.620 ;
      RECT 8.275 2.620 8.475 2.665 ;
      RECT 10.270 2.620 10.470 2.665 ;
      RECT 3.260 1.100 3.675 1.300 ;
      RECT 1.440 2.455 1.640 2.500 ;
      RECT 3.260 1.300 3.460 2.500 ;
      RECT 1.440 2.500 3.460 2.700 ;
      RECT 1.440 2.700 1.640 2.745 ;
      RECT 16.115 1.255 16.315 1.300 ;
      RECT 15.400 1.300 16.315 1.500 ;
      RECT 16.115 1.500 16.315 1.550 ;
      RECT 16.540 1.505 16.740 1.550 ;
      RECT 16.115 1.550 16.740 1.750 ;
      RECT 16.540 1.750 16.740 1.795 ;
      RECT 16.115 1.750 16.315 2.245 ;
      RECT 6.000 1.115 6.200 2.900 ;
      RECT 15.400 1.500 15.600 2.900 ;
      RECT 6.000 2.900 15.600 3.100 ;
  END
END attune_srpl_fa_x1
