VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO tu_iso1_1
  CLASS CORE ;
  FOREIGN tu_iso1_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.975 0.780 2.145 1.330 ;
    END
  END A
  PIN ISO
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.060 1.160 1.230 2.300 ;
    END
  END ISO
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.085 0.320 0.255 2.100 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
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
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 0.645 0.085 0.815 0.630 ;
        RECT 1.655 0.085 1.825 0.630 ;
        RECT 1.170 0.280 1.340 0.820 ;
        RECT 0.255 0.340 0.345 0.670 ;
        RECT 0.425 0.820 1.805 0.990 ;
        RECT 0.425 0.990 0.595 1.410 ;
        RECT 1.635 0.990 1.805 1.720 ;
        RECT 0.900 1.160 1.060 1.330 ;
        RECT 0.255 1.720 0.345 2.050 ;
        RECT 1.635 1.720 1.825 1.800 ;
        RECT 0.645 1.735 0.815 2.635 ;
        RECT 1.655 1.800 1.825 2.050 ;
        RECT 0.000 2.635 2.300 2.805 ;
  END
END tu_iso1_1
END LIBRARY
