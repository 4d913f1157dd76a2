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
        RECT 2.960 1.000 3.280 1.360 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.900 1.000 2.260 1.360 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.150 0.340 1.570 0.710 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.960 1.820 3.280 2.120 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.190 1.050 0.350 2.720 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.320 1.050 5.660 2.720 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.760 2.120 0.920 3.205 ;
        RECT 4.750 2.120 4.910 3.205 ;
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
        RECT 0.760 0.155 0.920 1.310 ;
        RECT 4.750 0.155 4.910 1.310 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.610 1.050 3.770 1.455 ;
      RECT 3.585 1.455 3.795 1.600 ;
      RECT 3.585 1.600 3.955 1.745 ;
      RECT 3.610 1.745 3.955 1.995 ;
      RECT 1.330 1.050 1.490 1.455 ;
      RECT 1.305 1.455 1.515 1.745 ;
      RECT 1.330 1.745 1.490 2.330 ;
      RECT 1.860 2.350 2.020 2.400 ;
      RECT 2.470 1.050 2.630 2.400 ;
      RECT 4.180 1.150 4.340 2.400 ;
      RECT 1.860 2.400 4.340 2.560 ;
      RECT 1.860 2.560 2.020 2.610 ;
    LAYER Via1 ;
      RECT 1.315 1.505 1.505 1.695 ;
      RECT 3.595 1.505 3.785 1.695 ;
    LAYER Metal2 ;
      RECT 1.310 1.455 1.510 1.500 ;
      RECT 3.590 1.455 3.790 1.500 ;
      RECT 1.265 1.500 3.835 1.700 ;
      RECT 1.310 1.700 1.510 1.745 ;
      RECT 3.590 1.700 3.790 1.745 ;
  END
END attune_srpl_xor2_x1
