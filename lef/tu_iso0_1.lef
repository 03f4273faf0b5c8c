VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO tu_iso0_1
  CLASS CORE ;
  FOREIGN tu_iso0_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.230 1.235 1.560 ;
    END
  END A
  PIN ISO
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.305 1.075 2.635 1.245 ;
    END
  END ISO
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.085 0.320 0.255 2.460 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 2.635 0.315 2.805 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.760 0.085 ;
        RECT 0.625 0.085 0.795 0.670 ;
        RECT 2.385 0.085 2.555 0.630 ;
        RECT 1.405 0.280 1.575 0.340 ;
        RECT 1.955 0.280 2.125 1.070 ;
        RECT 0.255 0.340 0.345 0.670 ;
        RECT 1.405 0.340 1.605 0.670 ;
        RECT 1.405 0.670 1.575 0.860 ;
        RECT 0.425 0.860 1.575 1.030 ;
        RECT 0.425 1.030 0.595 1.190 ;
        RECT 1.405 1.030 1.575 1.785 ;
        RECT 1.745 1.070 2.125 1.400 ;
        RECT 1.955 1.400 2.125 1.445 ;
        RECT 1.955 1.445 2.585 1.615 ;
        RECT 2.415 1.615 2.585 2.380 ;
        RECT 0.255 1.630 0.345 2.300 ;
        RECT 0.760 1.785 0.930 2.635 ;
        RECT 1.345 1.785 1.575 2.115 ;
        RECT 1.865 1.785 2.035 2.635 ;
        RECT 0.000 2.635 2.760 2.805 ;
  END
END tu_iso0_1
END LIBRARY
