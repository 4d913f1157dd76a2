# written by attune build from attune_inv_x1 in attune_inv_x1.gds
MACRO attune_inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN attune_inv_x1 0 0 ;
  SIZE 1.440 BY 3.360 ;
  SYMMETRY X Y ;
  SITE attune_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 0.535 1.065 0.985 ;
      LAYER Via1 ;
        RECT 0.865 0.745 1.055 0.935 ;
        RECT 0.160 1.585 0.350 1.775 ;
      LAYER Metal2 ;
        RECT 0.815 0.740 1.105 0.940 ;
        RECT 0.860 0.940 1.060 1.580 ;
        RECT 0.110 1.580 1.060 1.780 ;
    END
  END A
  PIN Y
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
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 2.120 0.385 2.280 ;
        RECT 0.175 2.280 0.335 3.205 ;
        RECT 0.000 3.205 1.440 3.515 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.155 1.440 0.155 ;
        RECT 0.175 0.155 0.335 1.180 ;
        RECT 0.125 1.180 0.385 1.340 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.150 1.535 0.360 1.550 ;
      RECT 0.150 1.550 0.560 1.810 ;
      RECT 0.150 1.810 0.360 1.825 ;
  END
END attune_inv_x1
