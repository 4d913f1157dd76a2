# made-up copy of attune_inv_x1 on the kit's site CoreSite
MACRO attune_inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN attune_inv_x1 0 0 ;
  SIZE 1.440 BY 3.360 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.535 1.550 1.000 1.930 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.190 1.050 0.350 2.720 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.760 2.120 0.920 3.205 ;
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
        RECT 0.760 0.155 0.920 1.310 ;
    END
  END VSS
END attune_inv_x1
