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
        RECT 0.250 0.395 0.540 0.570 ;
        RECT 0.250 0.570 0.560 0.830 ;
        RECT 0.250 0.830 0.540 0.845 ;
    END
  END A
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
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.745 2.120 0.905 3.205 ;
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
        RECT 0.745 0.155 0.905 1.310 ;
    END
  END VSS
END attune_inv_x1
