# Row router cases: a plain inverter, a pin too narrow for a cut, a pin that needs a
# Metal1 patch, the same pin under an obstruction, and two pins too close for two stubs
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE  CoreSite
    CLASS       CORE ;
    SYMMETRY    Y ;
    SIZE        0.48 BY 3.78 ;
END  CoreSite

MACRO case_inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.30 1.50 0.65 1.90 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.85 0.60 1.15 3.10 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.30 0.60 0.55 1.20 ;
  END
END case_inv

MACRO case_narrow
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.40 1.00 0.55 2.00 ;
    END
  END A
END case_narrow

MACRO case_patch
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.60 1.59 0.875 1.85 ;
    END
  END A
  OBS
    LAYER Metal1 ;
      RECT 1.40 0.60 1.60 3.00 ;
  END
END case_patch

MACRO case_blocked
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.60 1.59 0.875 1.85 ;
    END
  END A
  OBS
    LAYER Metal1 ;
      RECT 0.60 1.95 0.875 2.20 ;
  END
END case_blocked

MACRO case_crowded
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.30 1.00 0.60 2.00 ;
    END
  END A
  PIN B
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.72 1.00 0.98 2.00 ;
    END
  END B
END case_crowded

END LIBRARY
