# Made for tests/access.test: pin A narrowed to 0.10 um, below the Metal1 minimum width of 0.16 um.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO access_narrow
  CLASS CORE ;
  FOREIGN access_narrow ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.390 1.610 1.050 1.710 ;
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

END access_narrow
END LIBRARY
