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
        RECT 0.745 1.150 0.905 1.535 ;
        RECT 0.745 1.535 1.105 1.600 ;
        RECT 0.745 1.600 2.380 1.760 ;
        RECT 0.745 1.760 1.105 1.825 ;
        RECT 0.745 1.825 0.905 2.405 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 1.535 4.145 1.825 ;
      LAYER Via1 ;
        RECT 3.010 1.205 3.200 1.395 ;
        RECT 3.745 1.585 3.935 1.775 ;
        RECT 3.010 2.055 3.200 2.245 ;
      LAYER Metal2 ;
        RECT 3.005 1.155 3.205 1.580 ;
        RECT 3.740 1.535 3.940 1.580 ;
        RECT 3.005 1.580 3.940 1.780 ;
        RECT 3.740 1.780 3.940 1.825 ;
        RECT 3.005 1.780 3.205 2.295 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.595 2.120 3.755 2.375 ;
        RECT 3.595 2.375 3.985 2.665 ;
        RECT 3.595 2.665 3.945 2.780 ;
        RECT 3.735 2.780 3.945 2.845 ;
      LAYER Via1 ;
        RECT 3.745 0.955 3.935 1.145 ;
        RECT 3.745 2.605 3.935 2.795 ;
      LAYER Metal2 ;
        RECT 2.150 0.350 4.060 0.550 ;
        RECT 3.860 0.550 4.060 0.905 ;
        RECT 3.740 0.905 4.060 1.150 ;
        RECT 3.740 1.150 3.940 1.195 ;
        RECT 2.150 0.550 2.350 2.900 ;
        RECT 3.740 2.555 3.940 2.900 ;
        RECT 2.150 2.900 3.940 3.100 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.125 2.020 1.385 2.180 ;
        RECT 1.175 2.180 1.335 3.205 ;
        RECT 2.455 2.120 2.615 3.205 ;
        RECT 4.165 2.120 4.325 3.205 ;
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
        RECT 0.460 0.155 0.620 0.420 ;
        RECT 0.410 0.420 0.670 0.580 ;
        RECT 2.455 0.155 2.615 1.310 ;
        RECT 4.165 0.155 4.325 1.310 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.120 0.420 3.970 0.580 ;
      RECT 3.735 0.905 3.945 0.970 ;
      RECT 3.595 0.970 3.945 1.195 ;
      RECT 3.595 1.195 3.755 1.310 ;
      RECT 1.675 1.035 1.965 1.150 ;
      RECT 1.675 1.150 2.045 1.405 ;
      RECT 1.885 1.405 2.045 1.410 ;
      RECT 3.025 1.050 3.185 1.155 ;
      RECT 3.000 1.155 3.210 1.605 ;
      RECT 1.315 0.420 2.240 0.580 ;
      RECT 1.315 0.580 1.475 0.770 ;
      RECT 0.175 0.770 1.475 0.930 ;
      RECT 1.315 0.930 1.475 1.410 ;
      RECT 0.175 0.930 0.335 2.405 ;
      RECT 3.000 2.005 3.210 2.295 ;
      RECT 3.025 2.295 3.185 2.720 ;
      RECT 1.715 2.055 1.925 2.120 ;
      RECT 1.715 2.120 2.045 2.345 ;
      RECT 1.740 2.345 2.045 2.480 ;
      RECT 1.740 2.480 1.900 2.820 ;
      RECT 1.690 2.820 1.950 2.980 ;
    LAYER Via1 ;
      RECT 1.725 1.205 1.915 1.395 ;
      RECT 1.725 2.105 1.915 2.295 ;
    LAYER Metal2 ;
      RECT 1.720 1.155 1.920 2.345 ;
  END
END attune_srpl_in_x1
