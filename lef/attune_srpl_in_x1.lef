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
        RECT 0.680 1.150 0.920 1.595 ;
        RECT 0.680 1.595 0.945 1.885 ;
        RECT 0.680 1.885 0.920 2.405 ;
      LAYER Via1 ;
        RECT 0.745 1.645 0.935 1.835 ;
        RECT 2.455 1.645 2.645 1.835 ;
      LAYER Metal2 ;
        RECT 0.740 1.595 0.940 1.640 ;
        RECT 2.450 1.595 2.650 1.640 ;
        RECT 0.695 1.640 2.695 1.840 ;
        RECT 0.740 1.840 0.940 1.885 ;
        RECT 2.450 1.840 2.650 1.885 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.040 1.050 3.200 2.720 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.560 1.050 3.770 2.720 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.045 2.590 1.205 3.205 ;
        RECT 2.470 2.120 2.630 3.205 ;
        RECT 4.180 2.120 4.340 3.205 ;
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
        RECT 0.475 0.155 0.635 0.600 ;
        RECT 2.470 0.155 2.630 1.310 ;
        RECT 4.180 0.155 4.340 1.310 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.790 0.340 4.000 0.800 ;
      RECT 1.305 0.485 1.515 0.775 ;
      RECT 1.330 0.775 1.490 1.410 ;
      RECT 2.265 1.595 2.655 1.885 ;
      RECT 0.165 1.595 0.375 1.885 ;
      RECT 0.190 1.885 0.350 2.405 ;
      RECT 1.900 0.340 2.200 0.600 ;
      RECT 1.900 0.600 2.060 2.405 ;
    LAYER Via1 ;
      RECT 1.315 0.535 1.505 0.725 ;
      RECT 3.800 0.535 3.990 0.725 ;
      RECT 0.175 1.645 0.365 1.835 ;
    LAYER Metal2 ;
      RECT 1.310 0.485 1.510 0.530 ;
      RECT 3.795 0.485 3.995 0.530 ;
      RECT 0.125 0.530 4.040 0.730 ;
      RECT 1.310 0.730 1.510 0.775 ;
      RECT 3.795 0.730 3.995 0.775 ;
      RECT 0.170 0.730 0.370 1.885 ;
  END
END attune_srpl_in_x1
