# Made for tests/access.test: a 0.21 um wide pin A with Metal1 0.18 um away on both sides.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO access_squeezed
  CLASS CORE ;
  FOREIGN access_squeezed ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 0.600 0.825 3.000 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.275 0.600 0.435 3.000 ;
      RECT 1.005 0.600 1.165 3.000 ;
  END
END access_squeezed
END LIBRARY
