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
        RECT 3.025 1.050 3.185 1.220 ;
        RECT 3.025 1.220 3.330 1.380 ;
        RECT 3.170 1.380 3.330 1.535 ;
        RECT 3.170 1.535 3.505 1.760 ;
        RECT 3.215 1.760 3.505 1.825 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.885 1.050 2.045 1.115 ;
        RECT 1.775 1.115 2.065 1.405 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 0.555 1.825 0.620 ;
        RECT 1.535 0.620 2.950 0.780 ;
        RECT 1.535 0.780 1.825 0.845 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.245 0.395 3.535 0.845 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 1.050 0.335 1.535 ;
        RECT 0.175 1.535 0.625 1.825 ;
        RECT 0.175 1.825 0.335 2.720 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.305 1.050 5.465 1.115 ;
        RECT 5.135 1.115 5.465 1.405 ;
        RECT 5.305 1.405 5.465 2.720 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.745 2.120 0.905 3.205 ;
        RECT 4.735 2.120 4.895 3.205 ;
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
        RECT 0.745 0.155 0.905 1.310 ;
        RECT 4.735 0.155 4.895 1.310 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.595 1.050 3.755 1.055 ;
      RECT 3.570 1.055 3.940 1.345 ;
      RECT 4.565 1.505 4.935 1.570 ;
      RECT 4.540 1.570 4.935 1.730 ;
      RECT 4.565 1.730 4.935 1.795 ;
      RECT 0.830 1.510 1.090 1.830 ;
      RECT 0.855 1.830 1.065 1.895 ;
      RECT 2.455 1.050 2.615 1.605 ;
      RECT 2.430 1.605 2.640 1.895 ;
      RECT 2.455 1.895 2.615 2.120 ;
      RECT 4.165 1.150 4.325 2.120 ;
      RECT 2.455 2.120 4.325 2.280 ;
      RECT 4.165 2.280 4.325 2.330 ;
      RECT 1.315 1.050 1.475 2.745 ;
      RECT 1.250 2.745 1.540 2.955 ;
    LAYER Via1 ;
      RECT 3.580 1.105 3.770 1.295 ;
      RECT 4.575 1.555 4.765 1.745 ;
      RECT 0.865 1.655 1.055 1.845 ;
      RECT 2.440 1.655 2.630 1.845 ;
      RECT 1.300 2.755 1.490 2.945 ;
    LAYER Metal2 ;
      RECT 0.860 1.605 1.060 1.650 ;
      RECT 2.435 1.605 2.635 1.650 ;
      RECT 0.860 1.650 2.635 1.850 ;
      RECT 0.860 1.850 1.060 1.895 ;
      RECT 2.435 1.850 2.635 1.895 ;
      RECT 3.530 1.100 4.770 1.300 ;
      RECT 4.570 1.300 4.770 1.795 ;
      RECT 1.295 2.705 1.495 2.900 ;
      RECT 3.740 1.300 3.940 2.900 ;
      RECT 1.295 2.900 3.940 3.100 ;
  END
END attune_srpl_xor2_x1
