# A test cell whose input pin lies under a met1 obstruction, so that no router can reach it
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;

MACRO kodal_probe_1
  CLASS CORE ;
  FOREIGN kodal_probe_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 5.440 ;
  SYMMETRY X Y ;
  SITE kodal_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.825 0.995 1.015 1.615 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.825 3.825 1.015 4.445 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 1.840 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPWR
  OBS
    LAYER met1 ;
      RECT 0.000 0.440 1.840 2.280 ;
  END
END kodal_probe_1

END LIBRARY
