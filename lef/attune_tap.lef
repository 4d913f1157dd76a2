# written by attune build from attune_tap in attune_tap.gds
MACRO attune_tap
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN attune_tap 0 0 ;
  SIZE 0.480 BY 3.360 ;
  SYMMETRY X Y ;
  SITE attune_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.205 0.480 3.515 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.155 0.480 0.155 ;
    END
  END VSS
END attune_tap
