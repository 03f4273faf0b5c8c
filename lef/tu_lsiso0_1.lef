VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO tu_lsiso0_1
  CLASS CORE ;
  FOREIGN tu_lsiso0_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.455 0.935 0.625 1.265 ;
    END
  END A
  PIN ISO
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.300 3.835 3.470 4.165 ;
    END
  END ISO
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.085 3.125 0.255 5.105 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.980 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
        RECT 0.000 5.200 5.980 5.680 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 2.795 0.315 2.965 ;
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
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 2.850 0.300 3.130 2.400 ;
    END
  END VDDL
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 5.980 0.085 ;
        RECT 0.240 0.085 0.410 0.630 ;
        RECT 4.675 0.085 4.845 1.635 ;
        RECT 0.670 0.300 0.840 0.460 ;
        RECT 0.670 0.460 1.850 0.630 ;
        RECT 5.130 0.515 5.300 0.915 ;
        RECT 1.680 0.630 1.850 0.940 ;
        RECT 3.765 0.700 3.935 0.915 ;
        RECT 2.310 0.890 2.480 0.940 ;
        RECT 3.685 0.915 4.015 1.085 ;
        RECT 5.130 0.915 5.615 1.085 ;
        RECT 1.600 0.940 1.930 1.110 ;
        RECT 2.310 0.940 3.160 1.110 ;
        RECT 3.765 1.085 3.935 2.050 ;
        RECT 5.130 1.085 5.300 1.525 ;
        RECT 1.680 1.110 1.850 1.220 ;
        RECT 2.310 1.110 2.480 1.220 ;
        RECT 4.960 1.865 5.290 2.035 ;
        RECT 0.000 2.635 5.980 2.805 ;
        RECT 0.635 2.805 0.805 3.745 ;
        RECT 3.270 2.805 3.440 3.335 ;
        RECT 4.830 2.805 5.000 3.335 ;
        RECT 3.700 3.005 3.870 3.685 ;
        RECT 5.330 3.005 5.500 3.200 ;
        RECT 0.175 3.075 0.345 3.125 ;
        RECT 4.360 3.095 4.530 3.165 ;
        RECT 0.255 3.125 0.345 3.745 ;
        RECT 4.280 3.165 4.610 3.335 ;
        RECT 5.300 3.200 5.500 3.235 ;
        RECT 5.285 3.235 5.615 3.405 ;
        RECT 4.360 3.335 4.530 3.425 ;
        RECT 5.300 3.405 5.470 3.765 ;
        RECT 3.700 3.685 4.165 4.015 ;
        RECT 4.575 3.685 4.745 3.765 ;
        RECT 4.575 3.765 5.470 3.935 ;
        RECT 4.575 3.935 4.745 4.015 ;
        RECT 3.700 4.015 3.870 5.140 ;
        RECT 0.515 4.105 0.685 4.185 ;
        RECT 0.435 4.185 0.765 4.355 ;
        RECT 4.935 4.325 5.105 4.405 ;
        RECT 0.515 4.355 0.685 4.435 ;
        RECT 4.855 4.405 5.185 4.575 ;
        RECT 4.935 4.575 5.105 4.655 ;
        RECT 0.255 4.690 0.345 5.020 ;
        RECT 0.605 4.690 0.775 5.355 ;
        RECT 2.840 4.810 3.010 4.855 ;
        RECT 3.270 4.810 3.440 5.355 ;
        RECT 2.760 4.855 3.090 5.025 ;
        RECT 2.840 5.025 3.010 5.140 ;
        RECT 0.000 5.355 5.980 5.525 ;
      LAYER met1 ;
        RECT 3.690 0.870 4.010 1.130 ;
        RECT 5.290 0.870 5.610 1.130 ;
        RECT 2.830 0.895 3.150 1.155 ;
        RECT 1.580 0.910 1.950 1.140 ;
        RECT 1.695 1.140 1.835 1.880 ;
        RECT 4.940 1.835 5.310 1.880 ;
        RECT 1.695 1.880 5.310 2.020 ;
        RECT 4.940 2.020 5.310 2.065 ;
        RECT 4.260 3.135 4.630 3.365 ;
        RECT 5.290 3.190 5.610 3.450 ;
        RECT 4.375 3.365 4.515 4.270 ;
        RECT 5.380 3.450 5.520 4.870 ;
        RECT 0.415 4.155 0.785 4.270 ;
        RECT 3.690 4.210 4.010 4.270 ;
        RECT 0.415 4.270 5.090 4.375 ;
        RECT 0.415 4.375 5.205 4.385 ;
        RECT 0.530 4.385 5.205 4.410 ;
        RECT 3.690 4.410 4.010 4.470 ;
        RECT 4.835 4.410 5.205 4.605 ;
        RECT 2.740 4.825 3.110 4.870 ;
        RECT 2.740 4.870 5.520 5.010 ;
        RECT 2.740 5.010 3.110 5.055 ;
      LAYER met2 ;
        RECT 3.690 0.870 4.010 1.130 ;
        RECT 5.290 0.870 5.610 1.130 ;
        RECT 2.830 0.895 2.850 1.155 ;
        RECT 3.130 0.895 3.150 1.155 ;
        RECT 3.780 1.130 3.920 4.210 ;
        RECT 5.380 1.130 5.520 3.190 ;
        RECT 5.290 3.190 5.610 3.450 ;
        RECT 3.690 4.210 4.010 4.470 ;
  END
END tu_lsiso0_1
END LIBRARY
