# made-up cell: Metal2 of other nets 0.15 um either side of pin A (0.32 um of Metal1), so that a via
# landing on A, with 0.20 um of Metal2, keeps 0.21 um to them, as M2.b asks
MACRO case_clear_of_landing
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_clear_of_landing 0 0 ;
  SIZE 2.400 BY 3.360 ;
  SYMMETRY X Y ;
  SITE attune_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.800 1.500 1.120 1.860 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.800 1.050 2.040 2.720 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.205 2.400 3.515 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.155 2.400 0.155 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0.450 1.000 0.650 2.400 ;
      RECT 1.270 1.000 1.470 2.400 ;
  END
END case_clear_of_landing
