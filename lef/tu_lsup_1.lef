VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO tu_lsup_1
  CLASS CORE ;
  FOREIGN tu_lsup_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 5.440 ;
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
        RECT 0.000 2.480 5.060 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
        RECT 0.000 5.200 5.060 5.680 ;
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
        RECT 0.000 -0.085 5.060 0.085 ;
        RECT 0.240 0.085 0.410 0.630 ;
        RECT 3.840 0.085 4.010 1.375 ;
        RECT 0.670 0.300 0.840 0.460 ;
        RECT 4.270 0.365 4.440 2.465 ;
        RECT 0.670 0.460 1.850 0.630 ;
        RECT 1.680 0.630 1.850 0.940 ;
        RECT 2.310 0.890 2.480 0.940 ;
        RECT 1.600 0.940 1.930 1.110 ;
        RECT 2.310 0.940 3.160 1.110 ;
        RECT 1.680 1.110 1.850 1.220 ;
        RECT 2.310 1.110 2.480 1.220 ;
        RECT 3.735 1.575 4.065 1.745 ;
        RECT 0.000 2.635 5.060 2.805 ;
        RECT 0.605 2.805 0.775 3.795 ;
        RECT 4.015 2.805 4.185 3.335 ;
        RECT 3.545 3.005 3.715 3.715 ;
        RECT 4.485 3.070 4.655 3.165 ;
        RECT 0.255 3.125 0.345 3.795 ;
        RECT 4.405 3.165 4.735 3.335 ;
        RECT 4.485 3.335 4.655 3.400 ;
        RECT 4.270 3.635 4.440 3.715 ;
        RECT 3.545 3.715 4.440 3.885 ;
        RECT 4.270 3.885 4.440 3.965 ;
        RECT 0.515 4.105 0.685 4.185 ;
        RECT 0.435 4.185 0.765 4.355 ;
        RECT 3.760 4.275 3.930 4.355 ;
        RECT 0.515 4.355 0.685 4.435 ;
        RECT 3.680 4.355 4.010 4.525 ;
        RECT 1.310 4.485 1.480 4.770 ;
        RECT 1.740 4.485 1.910 5.355 ;
        RECT 2.170 4.485 2.340 4.770 ;
        RECT 2.600 4.485 2.770 5.355 ;
        RECT 3.030 4.485 3.200 4.770 ;
        RECT 3.760 4.525 3.930 4.605 ;
        RECT 0.255 4.690 0.345 5.020 ;
        RECT 0.740 4.690 0.910 5.355 ;
        RECT 1.230 4.770 1.560 4.940 ;
        RECT 2.090 4.770 2.420 4.940 ;
        RECT 2.950 4.770 3.280 4.940 ;
        RECT 1.310 4.940 1.480 5.155 ;
        RECT 2.170 4.940 2.340 5.155 ;
        RECT 3.030 4.940 3.200 5.155 ;
        RECT 0.000 5.355 5.060 5.525 ;
      LAYER met1 ;
        RECT 2.830 0.895 3.150 1.155 ;
        RECT 1.580 0.910 1.950 1.140 ;
        RECT 1.695 1.140 1.835 1.590 ;
        RECT 3.715 1.545 4.085 1.590 ;
        RECT 1.695 1.590 4.085 1.730 ;
        RECT 3.715 1.730 4.085 1.775 ;
        RECT 4.385 3.135 4.755 3.365 ;
        RECT 4.500 3.365 4.640 4.270 ;
        RECT 0.415 4.155 0.785 4.270 ;
        RECT 0.415 4.270 4.640 4.385 ;
        RECT 0.530 4.385 4.640 4.410 ;
        RECT 1.325 4.410 1.465 4.740 ;
        RECT 2.185 4.410 2.325 4.740 ;
        RECT 3.045 4.410 3.185 4.740 ;
        RECT 3.660 4.410 4.030 4.555 ;
        RECT 1.210 4.740 1.580 4.970 ;
        RECT 2.070 4.740 2.440 4.970 ;
        RECT 2.930 4.740 3.300 4.970 ;
      LAYER met2 ;
        RECT 2.830 0.895 2.850 1.155 ;
        RECT 3.130 0.895 3.150 1.155 ;
  END
END tu_lsup_1
END LIBRARY
