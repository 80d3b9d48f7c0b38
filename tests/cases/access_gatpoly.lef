# Made for tests/access.test: the good cell with a gate poly finger joined to pin A, as Magic writes a port without -nomaster.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO access_gatpoly
  CLASS CORE ;
  FOREIGN access_gatpoly ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER GatPoly ;
        RECT 0.655 0.300 0.785 3.480 ;
      LAYER Metal1 ;
        RECT 0.390 1.500 1.050 1.820 ;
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

END access_gatpoly
END LIBRARY
