# gaslice cell LEF, written by build/gaslice all from the placer's geometry and tech/gaslice.tmpl.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE GslSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.780 ;
END GslSite

MACRO gsl_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN gsl_tap 0 0 ;
  SIZE 0.960 BY 3.780 ;
  SYMMETRY X Y ;
  SITE GslSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 0.960 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.960 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.240 3.280 0.720 3.780 ;
  END
END gsl_tap

MACRO gsl_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN gsl_fill_1 0 0 ;
  SIZE 0.480 BY 3.780 ;
  SYMMETRY X Y ;
  SITE GslSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 0.480 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.480 0.220 ;
    END
  END VSS
END gsl_fill_1

MACRO gsl_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN gsl_fill_2 0 0 ;
  SIZE 0.960 BY 3.780 ;
  SYMMETRY X Y ;
  SITE GslSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 0.960 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.960 0.220 ;
    END
  END VSS
END gsl_fill_2

MACRO gsl_fill_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN gsl_fill_4 0 0 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE GslSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
END gsl_fill_4

MACRO gsl_tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN gsl_tiehi 0 0 ;
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE GslSite ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 0.920 0.340 2.690 ;
    END
  END HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.400 0.335 0.820 ;
      RECT 0.175 0.400 0.335 1.530 ;
      RECT 0.685 0.400 0.845 0.820 ;
      RECT 0.685 0.000 0.845 0.820 ;
      RECT 0.175 2.470 0.335 3.310 ;
      RECT 0.175 1.800 0.335 3.310 ;
      RECT 0.685 2.470 0.845 3.310 ;
      RECT 0.685 2.470 0.845 3.780 ;
      RECT 0.175 1.320 0.635 1.530 ;
      RECT 0.090 1.800 0.520 2.010 ;
  END
END gsl_tiehi

MACRO gsl_tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN gsl_tielo 0 0 ;
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE GslSite ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 0.920 0.340 2.690 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.195 0.400 0.355 0.820 ;
      RECT 0.195 0.400 0.355 1.530 ;
      RECT 0.705 0.400 0.865 0.820 ;
      RECT 0.705 0.000 0.865 0.820 ;
      RECT 0.195 2.890 0.355 3.310 ;
      RECT 0.195 2.890 0.355 3.780 ;
      RECT 0.705 2.890 0.865 3.310 ;
      RECT 0.705 1.800 0.865 3.310 ;
      RECT 0.435 1.800 0.865 2.010 ;
      RECT 0.090 1.320 0.520 1.530 ;
    LAYER Metal2 ;
      RECT 0.620 0.920 0.820 2.690 ;
  END
END gsl_tielo

MACRO gsl_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gsl_inv_1 0 0 ;
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE GslSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 0.920 0.340 2.690 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 0.920 0.820 2.690 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.190 0.400 0.350 1.140 ;
      RECT 0.190 0.000 0.350 1.140 ;
      RECT 0.700 0.400 0.860 1.140 ;
      RECT 0.700 0.400 0.860 1.530 ;
      RECT 0.190 2.190 0.350 3.310 ;
      RECT 0.190 2.190 0.350 3.780 ;
      RECT 0.700 2.190 0.860 3.310 ;
      RECT 0.700 1.320 0.860 3.310 ;
      RECT 0.090 1.800 0.520 2.010 ;
      RECT 0.575 1.320 1.005 1.530 ;
  END
END gsl_inv_1

MACRO gsl_inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gsl_inv_2 0 0 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE GslSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 0.920 0.820 2.690 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 0.920 1.300 2.690 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.535 0.400 0.695 1.140 ;
      RECT 0.535 0.000 0.695 1.140 ;
      RECT 1.045 0.400 1.205 1.140 ;
      RECT 1.045 0.400 1.205 1.530 ;
      RECT 1.045 0.400 1.205 1.140 ;
      RECT 1.045 0.400 1.205 1.530 ;
      RECT 1.555 0.400 1.715 1.140 ;
      RECT 1.555 0.000 1.715 1.140 ;
      RECT 1.045 2.190 1.205 3.310 ;
      RECT 1.045 1.320 1.205 3.310 ;
      RECT 1.555 2.190 1.715 3.310 ;
      RECT 1.555 2.190 1.715 3.780 ;
      RECT 0.535 2.190 0.695 3.310 ;
      RECT 0.535 2.190 0.695 3.780 ;
      RECT 1.045 2.190 1.205 3.310 ;
      RECT 1.045 1.320 1.205 3.310 ;
      RECT 0.435 1.800 0.865 2.010 ;
      RECT 0.915 1.320 1.345 1.530 ;
  END
END gsl_inv_2

MACRO gsl_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gsl_inv_4 0 0 ;
  SIZE 2.880 BY 3.780 ;
  SYMMETRY X Y ;
  SITE GslSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 0.920 1.300 2.690 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 0.920 1.780 2.690 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.880 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.880 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.685 0.400 0.845 1.140 ;
      RECT 0.685 0.400 0.845 2.010 ;
      RECT 1.195 0.400 1.355 1.140 ;
      RECT 1.195 0.000 1.355 1.140 ;
      RECT 1.195 0.400 1.355 1.140 ;
      RECT 1.195 0.000 1.355 1.140 ;
      RECT 1.705 0.400 1.865 1.140 ;
      RECT 1.705 0.400 1.865 2.010 ;
      RECT 0.175 0.400 0.335 1.140 ;
      RECT 0.175 0.000 0.335 1.140 ;
      RECT 0.685 0.400 0.845 1.140 ;
      RECT 0.685 0.400 0.845 2.010 ;
      RECT 1.705 0.400 1.865 1.140 ;
      RECT 1.705 0.400 1.865 2.010 ;
      RECT 2.215 0.400 2.375 1.140 ;
      RECT 2.215 0.000 2.375 1.140 ;
      RECT 1.705 2.190 1.865 3.310 ;
      RECT 1.705 1.800 1.865 3.310 ;
      RECT 2.215 2.190 2.375 3.310 ;
      RECT 2.215 2.190 2.375 3.780 ;
      RECT 0.175 2.190 0.335 3.310 ;
      RECT 0.175 2.190 0.335 3.780 ;
      RECT 0.685 2.190 0.845 3.310 ;
      RECT 0.685 1.800 0.845 3.310 ;
      RECT 1.195 2.190 1.355 3.310 ;
      RECT 1.195 2.190 1.355 3.780 ;
      RECT 1.705 2.190 1.865 3.310 ;
      RECT 1.705 1.800 1.865 3.310 ;
      RECT 0.685 2.190 0.845 3.310 ;
      RECT 0.685 1.800 0.845 3.310 ;
      RECT 1.195 2.190 1.355 3.310 ;
      RECT 1.195 2.190 1.355 3.780 ;
      RECT 1.025 1.320 1.455 1.530 ;
      RECT 0.685 1.800 1.865 2.010 ;
  END
END gsl_inv_4

MACRO gsl_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gsl_buf_1 0 0 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE GslSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 0.920 0.340 2.690 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 0.920 1.780 2.690 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.400 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.190 0.400 0.350 0.950 ;
      RECT 0.190 0.000 0.350 0.950 ;
      RECT 0.700 0.400 0.860 0.950 ;
      RECT 0.700 0.400 0.860 1.530 ;
      RECT 1.210 0.400 1.370 1.140 ;
      RECT 1.210 0.000 1.370 1.140 ;
      RECT 1.720 0.400 1.880 1.140 ;
      RECT 1.720 0.400 1.880 2.010 ;
      RECT 0.190 2.470 0.350 3.310 ;
      RECT 0.190 2.470 0.350 3.780 ;
      RECT 0.700 2.470 0.860 3.310 ;
      RECT 0.700 1.320 0.860 3.310 ;
      RECT 1.210 2.190 1.370 3.310 ;
      RECT 1.210 2.190 1.370 3.780 ;
      RECT 1.720 2.190 1.880 3.310 ;
      RECT 1.720 1.800 1.880 3.310 ;
      RECT 0.090 1.800 0.520 2.010 ;
      RECT 0.700 1.320 1.540 1.530 ;
      RECT 1.535 1.800 1.965 2.010 ;
  END
END gsl_buf_1

MACRO gsl_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gsl_buf_2 0 0 ;
  SIZE 2.880 BY 3.780 ;
  SYMMETRY X Y ;
  SITE GslSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 0.920 0.340 2.690 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 0.920 1.780 2.690 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.880 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.880 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.190 0.400 0.350 1.040 ;
      RECT 0.190 0.000 0.350 1.040 ;
      RECT 0.700 0.400 0.860 1.040 ;
      RECT 0.700 0.400 0.860 1.530 ;
      RECT 1.210 0.400 1.370 1.140 ;
      RECT 1.210 0.000 1.370 1.140 ;
      RECT 1.720 0.400 1.880 1.140 ;
      RECT 1.720 0.400 1.880 2.010 ;
      RECT 1.720 0.400 1.880 1.140 ;
      RECT 1.720 0.400 1.880 2.010 ;
      RECT 2.230 0.400 2.390 1.140 ;
      RECT 2.230 0.000 2.390 1.140 ;
      RECT 0.190 2.310 0.350 3.310 ;
      RECT 0.190 2.310 0.350 3.780 ;
      RECT 0.700 2.310 0.860 3.310 ;
      RECT 0.700 1.320 0.860 3.310 ;
      RECT 1.720 2.190 1.880 3.310 ;
      RECT 1.720 1.800 1.880 3.310 ;
      RECT 2.230 2.190 2.390 3.310 ;
      RECT 2.230 2.190 2.390 3.780 ;
      RECT 1.210 2.190 1.370 3.310 ;
      RECT 1.210 2.190 1.370 3.780 ;
      RECT 1.720 2.190 1.880 3.310 ;
      RECT 1.720 1.800 1.880 3.310 ;
      RECT 0.090 1.800 0.520 2.010 ;
      RECT 0.700 1.320 1.540 1.530 ;
      RECT 1.450 1.800 1.880 2.010 ;
    LAYER Metal2 ;
      RECT 1.100 0.920 1.300 2.690 ;
  END
END gsl_buf_2

MACRO gsl_buf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gsl_buf_4 0 0 ;
  SIZE 3.360 BY 3.780 ;
  SYMMETRY X Y ;
  SITE GslSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 0.920 0.340 2.690 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 0.920 1.780 3.100 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.360 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.360 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.400 0.335 1.140 ;
      RECT 0.140 0.410 0.370 0.810 ;
      RECT 0.685 0.400 0.845 1.140 ;
      RECT 0.685 0.000 0.845 1.140 ;
      RECT 0.685 0.400 0.845 1.140 ;
      RECT 0.685 0.000 0.845 1.140 ;
      RECT 1.195 0.400 1.355 1.140 ;
      RECT 1.195 0.400 1.355 1.530 ;
      RECT 1.705 0.400 1.865 1.140 ;
      RECT 1.705 0.000 1.865 1.140 ;
      RECT 2.215 0.400 2.375 1.140 ;
      RECT 2.215 0.400 2.375 1.530 ;
      RECT 2.215 0.400 2.375 1.140 ;
      RECT 2.215 0.400 2.375 1.530 ;
      RECT 2.725 0.400 2.885 1.140 ;
      RECT 2.725 0.000 2.885 1.140 ;
      RECT 1.195 0.400 1.355 1.140 ;
      RECT 1.195 0.400 1.355 1.530 ;
      RECT 1.705 0.400 1.865 1.140 ;
      RECT 1.705 0.000 1.865 1.140 ;
      RECT 0.175 2.190 0.335 3.310 ;
      RECT 0.140 2.800 0.370 3.200 ;
      RECT 0.685 2.190 0.845 3.310 ;
      RECT 0.685 2.190 0.845 3.780 ;
      RECT 1.195 2.190 1.355 3.310 ;
      RECT 1.160 2.800 1.390 3.200 ;
      RECT 1.705 2.190 1.865 3.310 ;
      RECT 1.705 2.190 1.865 3.780 ;
      RECT 2.215 2.190 2.375 3.310 ;
      RECT 2.215 1.320 2.375 3.310 ;
      RECT 2.725 2.190 2.885 3.310 ;
      RECT 2.725 2.190 2.885 3.780 ;
      RECT 0.685 2.190 0.845 3.310 ;
      RECT 0.685 2.190 0.845 3.780 ;
      RECT 1.195 2.190 1.355 3.310 ;
      RECT 1.160 2.800 1.390 3.200 ;
      RECT 1.705 2.190 1.865 3.310 ;
      RECT 1.705 2.190 1.865 3.780 ;
      RECT 2.215 2.190 2.375 3.310 ;
      RECT 2.215 1.320 2.375 3.310 ;
      RECT 0.095 1.320 0.640 1.530 ;
      RECT 0.575 1.800 1.150 2.010 ;
      RECT 1.195 1.320 2.375 1.530 ;
    LAYER Metal2 ;
      RECT 0.110 0.510 0.830 0.710 ;
      RECT 0.105 2.900 0.825 3.100 ;
      RECT 0.620 0.510 0.820 3.100 ;
      RECT 1.130 2.900 1.850 3.100 ;
  END
END gsl_buf_4

MACRO gsl_mux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gsl_mux2_1 0 0 ;
  SIZE 5.760 BY 3.780 ;
  SYMMETRY X Y ;
  SITE GslSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 0.920 1.300 3.100 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 0.510 0.340 3.100 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.020 0.920 3.220 2.690 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.980 0.920 4.180 3.100 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 5.760 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 5.760 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.855 0.400 2.015 0.820 ;
      RECT 1.855 0.400 2.015 1.530 ;
      RECT 2.365 0.400 2.525 0.820 ;
      RECT 2.365 0.000 2.525 0.820 ;
      RECT 0.325 0.400 0.485 0.950 ;
      RECT 0.325 0.400 0.485 2.010 ;
      RECT 0.835 0.400 0.995 0.950 ;
      RECT 0.835 0.400 0.995 1.530 ;
      RECT 2.875 0.400 3.035 0.950 ;
      RECT 2.840 0.410 3.070 0.810 ;
      RECT 3.385 0.400 3.545 0.950 ;
      RECT 3.350 0.410 3.580 0.810 ;
      RECT 4.915 0.400 5.075 0.820 ;
      RECT 4.915 0.000 5.075 0.820 ;
      RECT 5.425 0.400 5.585 0.820 ;
      RECT 5.425 0.400 5.585 1.530 ;
      RECT 3.895 0.400 4.055 1.140 ;
      RECT 3.895 0.400 4.055 1.530 ;
      RECT 4.405 0.400 4.565 1.140 ;
      RECT 4.405 0.000 4.565 1.140 ;
      RECT 2.875 2.670 3.035 3.310 ;
      RECT 2.875 2.670 3.035 3.780 ;
      RECT 3.385 2.670 3.545 3.310 ;
      RECT 3.350 2.800 3.580 3.200 ;
      RECT 1.855 2.470 2.015 3.310 ;
      RECT 1.820 2.800 2.050 3.200 ;
      RECT 2.365 2.470 2.525 3.310 ;
      RECT 2.365 1.800 2.525 3.310 ;
      RECT 0.325 2.470 0.485 3.310 ;
      RECT 0.290 2.800 0.520 3.200 ;
      RECT 0.835 2.470 0.995 3.310 ;
      RECT 0.835 1.800 0.995 3.310 ;
      RECT 4.915 2.670 5.075 3.310 ;
      RECT 4.915 2.670 5.075 3.780 ;
      RECT 5.425 2.670 5.585 3.310 ;
      RECT 5.390 2.800 5.620 3.200 ;
      RECT 3.895 2.190 4.055 3.310 ;
      RECT 3.860 2.800 4.090 3.200 ;
      RECT 4.405 2.190 4.565 3.310 ;
      RECT 4.405 2.190 4.565 3.780 ;
      RECT 2.975 1.320 3.715 1.530 ;
      RECT 1.525 1.320 2.795 1.530 ;
      RECT 0.665 1.320 1.345 1.530 ;
      RECT 0.090 1.800 5.250 2.010 ;
      RECT 4.725 1.320 5.585 1.530 ;
      RECT 3.895 1.320 4.545 1.530 ;
    LAYER Metal2 ;
      RECT 2.540 2.900 3.610 3.100 ;
      RECT 2.540 0.920 2.740 3.100 ;
      RECT 1.100 2.900 2.330 3.100 ;
      RECT 3.320 0.510 4.735 0.710 ;
      RECT 3.500 0.510 3.700 2.690 ;
      RECT 0.105 0.510 3.110 0.710 ;
      RECT 0.105 2.900 0.890 3.100 ;
      RECT 4.935 2.900 5.655 3.100 ;
      RECT 4.940 0.920 5.140 3.100 ;
      RECT 3.830 2.900 4.725 3.100 ;
  END
END gsl_mux2_1

MACRO gsl_mux2_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gsl_mux2_2 0 0 ;
  SIZE 6.240 BY 3.780 ;
  SYMMETRY X Y ;
  SITE GslSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.940 0.920 5.140 3.100 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.420 0.510 5.620 3.100 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.540 0.920 2.740 2.690 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 0.920 0.340 3.100 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.240 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.240 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.785 0.400 2.945 0.820 ;
      RECT 2.785 0.000 2.945 0.820 ;
      RECT 3.295 0.400 3.455 0.820 ;
      RECT 3.295 0.400 3.455 1.530 ;
      RECT 5.335 0.400 5.495 0.950 ;
      RECT 5.335 0.400 5.495 1.530 ;
      RECT 5.845 0.400 6.005 0.950 ;
      RECT 5.845 0.400 6.005 2.010 ;
      RECT 3.805 0.400 3.965 0.950 ;
      RECT 3.770 0.410 4.000 0.810 ;
      RECT 4.315 0.400 4.475 0.950 ;
      RECT 4.280 0.410 4.510 0.810 ;
      RECT 1.765 0.400 1.925 0.820 ;
      RECT 1.765 0.400 1.925 2.010 ;
      RECT 2.275 0.400 2.435 0.820 ;
      RECT 2.275 0.000 2.435 0.820 ;
      RECT 0.235 0.400 0.395 1.140 ;
      RECT 0.235 0.000 0.395 1.140 ;
      RECT 0.745 0.400 0.905 1.140 ;
      RECT 0.745 0.400 0.905 1.530 ;
      RECT 0.745 0.400 0.905 1.140 ;
      RECT 0.745 0.400 0.905 1.530 ;
      RECT 1.255 0.400 1.415 1.140 ;
      RECT 1.255 0.000 1.415 1.140 ;
      RECT 2.785 2.670 2.945 3.310 ;
      RECT 2.785 2.670 2.945 3.780 ;
      RECT 3.295 2.670 3.455 3.310 ;
      RECT 3.260 2.800 3.490 3.200 ;
      RECT 3.805 2.470 3.965 3.310 ;
      RECT 3.770 2.800 4.000 3.200 ;
      RECT 4.315 2.470 4.475 3.310 ;
      RECT 4.315 1.800 4.475 3.310 ;
      RECT 5.335 2.470 5.495 3.310 ;
      RECT 5.335 1.800 5.495 3.310 ;
      RECT 5.845 2.470 6.005 3.310 ;
      RECT 5.810 2.800 6.040 3.200 ;
      RECT 2.275 2.670 2.435 3.310 ;
      RECT 2.240 2.800 2.470 3.200 ;
      RECT 2.785 2.670 2.945 3.310 ;
      RECT 2.785 2.670 2.945 3.780 ;
      RECT 1.255 2.190 1.415 3.310 ;
      RECT 1.220 2.800 1.450 3.200 ;
      RECT 1.765 2.190 1.925 3.310 ;
      RECT 1.765 2.190 1.925 3.780 ;
      RECT 0.745 2.190 0.905 3.310 ;
      RECT 0.745 2.190 0.905 3.780 ;
      RECT 1.255 2.190 1.415 3.310 ;
      RECT 1.220 2.800 1.450 3.200 ;
      RECT 2.365 1.320 2.795 1.530 ;
      RECT 2.975 1.320 4.715 1.530 ;
      RECT 4.895 1.320 5.495 1.530 ;
      RECT 2.485 1.800 6.005 2.010 ;
      RECT 1.080 1.800 2.305 2.010 ;
      RECT 0.090 1.320 1.410 1.530 ;
    LAYER Metal2 ;
      RECT 2.800 2.900 3.520 3.100 ;
      RECT 3.020 0.920 3.220 3.100 ;
      RECT 3.730 2.900 5.140 3.100 ;
      RECT 0.205 0.510 4.030 0.710 ;
      RECT 3.500 0.510 3.700 2.690 ;
      RECT 4.240 0.510 6.135 0.710 ;
      RECT 5.415 2.900 6.135 3.100 ;
      RECT 1.870 2.900 2.590 3.100 ;
      RECT 2.060 0.920 2.260 3.100 ;
      RECT 0.105 2.900 1.660 3.100 ;
  END
END gsl_mux2_2

MACRO gsl_einvn_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gsl_einvn_1 0 0 ;
  SIZE 2.880 BY 3.780 ;
  SYMMETRY X Y ;
  SITE GslSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 0.920 0.340 2.690 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 0.920 1.780 2.690 ;
    END
  END TE_B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 0.510 0.820 3.100 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.880 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.880 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.190 0.400 0.350 1.140 ;
      RECT 0.155 0.410 0.385 0.810 ;
      RECT 0.700 0.400 0.860 1.140 ;
      RECT 0.700 0.400 0.860 1.530 ;
      RECT 0.700 0.400 0.860 1.140 ;
      RECT 0.700 0.400 0.860 1.530 ;
      RECT 1.210 0.400 1.370 1.140 ;
      RECT 1.210 0.000 1.370 1.140 ;
      RECT 1.720 0.400 1.880 0.820 ;
      RECT 1.720 0.400 1.880 1.530 ;
      RECT 2.230 0.400 2.390 0.820 ;
      RECT 2.230 0.000 2.390 0.820 ;
      RECT 0.190 2.190 0.350 3.310 ;
      RECT 0.155 2.800 0.385 3.200 ;
      RECT 0.700 2.190 0.860 3.310 ;
      RECT 0.700 1.800 0.860 3.310 ;
      RECT 0.700 2.190 0.860 3.310 ;
      RECT 0.700 1.800 0.860 3.310 ;
      RECT 1.210 2.190 1.370 3.310 ;
      RECT 1.210 2.190 1.370 3.780 ;
      RECT 1.720 2.670 1.880 3.310 ;
      RECT 1.720 2.670 1.880 3.780 ;
      RECT 2.230 2.670 2.390 3.310 ;
      RECT 2.230 1.320 2.390 3.310 ;
      RECT 0.090 1.800 0.520 2.010 ;
      RECT 0.430 1.320 0.860 1.530 ;
      RECT 1.040 1.320 2.390 1.530 ;
      RECT 1.535 1.800 1.965 2.010 ;
      RECT 0.700 1.800 1.130 2.010 ;
    LAYER Metal2 ;
      RECT 0.125 0.510 0.845 0.710 ;
      RECT 0.125 2.900 0.845 3.100 ;
  END
END gsl_einvn_1

MACRO gsl_einvn_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gsl_einvn_2 0 0 ;
  SIZE 3.840 BY 3.780 ;
  SYMMETRY X Y ;
  SITE GslSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 0.920 0.340 2.690 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.500 0.920 3.700 2.690 ;
    END
  END TE_B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 0.920 1.300 3.100 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.840 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.425 0.400 0.585 1.140 ;
      RECT 0.390 0.410 0.620 0.810 ;
      RECT 0.935 0.400 1.095 1.140 ;
      RECT 0.935 0.400 1.095 1.530 ;
      RECT 0.935 0.400 1.095 1.140 ;
      RECT 0.935 0.400 1.095 1.530 ;
      RECT 1.445 0.400 1.605 1.140 ;
      RECT 1.410 0.410 1.640 0.810 ;
      RECT 1.955 0.400 2.115 1.140 ;
      RECT 1.955 0.000 2.115 1.140 ;
      RECT 2.465 0.400 2.625 1.140 ;
      RECT 2.430 0.410 2.660 0.810 ;
      RECT 1.445 0.400 1.605 1.140 ;
      RECT 1.410 0.410 1.640 0.810 ;
      RECT 1.955 0.400 2.115 1.140 ;
      RECT 1.955 0.000 2.115 1.140 ;
      RECT 2.975 0.400 3.135 0.820 ;
      RECT 2.975 0.400 3.135 1.530 ;
      RECT 3.485 0.400 3.645 0.820 ;
      RECT 3.485 0.000 3.645 0.820 ;
      RECT 0.935 2.190 1.095 3.310 ;
      RECT 0.900 2.800 1.130 3.200 ;
      RECT 1.445 2.190 1.605 3.310 ;
      RECT 1.445 1.800 1.605 3.310 ;
      RECT 0.425 2.190 0.585 3.310 ;
      RECT 0.425 1.800 0.585 3.310 ;
      RECT 0.935 2.190 1.095 3.310 ;
      RECT 0.900 2.800 1.130 3.200 ;
      RECT 1.955 2.190 2.115 3.310 ;
      RECT 1.955 2.190 2.115 3.780 ;
      RECT 2.465 2.190 2.625 3.310 ;
      RECT 2.465 1.800 2.625 3.310 ;
      RECT 1.445 2.190 1.605 3.310 ;
      RECT 1.445 1.800 1.605 3.310 ;
      RECT 1.955 2.190 2.115 3.310 ;
      RECT 1.955 2.190 2.115 3.780 ;
      RECT 2.975 2.670 3.135 3.310 ;
      RECT 2.975 1.320 3.135 3.310 ;
      RECT 3.485 2.670 3.645 3.310 ;
      RECT 3.485 2.670 3.645 3.780 ;
      RECT 0.095 1.320 0.755 1.530 ;
      RECT 0.935 1.320 1.365 1.530 ;
      RECT 2.155 1.320 3.135 1.530 ;
      RECT 3.315 1.800 3.745 2.010 ;
      RECT 0.425 1.800 2.625 2.010 ;
    LAYER Metal2 ;
      RECT 0.360 0.510 2.690 0.710 ;
      RECT 1.580 0.510 1.780 2.690 ;
      RECT 0.580 2.900 1.300 3.100 ;
  END
END gsl_einvn_2

MACRO gsl_einvn_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gsl_einvn_4 0 0 ;
  SIZE 5.760 BY 3.780 ;
  SYMMETRY X Y ;
  SITE GslSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 0.920 0.340 2.690 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.940 0.920 5.140 2.690 ;
    END
  END TE_B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 0.920 1.780 3.100 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 5.760 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 5.760 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.190 0.400 0.350 1.140 ;
      RECT 0.155 0.410 0.385 0.810 ;
      RECT 0.700 0.400 0.860 1.140 ;
      RECT 0.700 0.400 0.860 1.530 ;
      RECT 1.720 0.400 1.880 1.140 ;
      RECT 1.720 0.400 1.880 1.530 ;
      RECT 2.230 0.400 2.390 1.140 ;
      RECT 2.195 0.410 2.425 0.810 ;
      RECT 0.700 0.400 0.860 1.140 ;
      RECT 0.700 0.400 0.860 1.530 ;
      RECT 1.210 0.400 1.370 1.140 ;
      RECT 1.175 0.410 1.405 0.810 ;
      RECT 1.210 0.400 1.370 1.140 ;
      RECT 1.175 0.410 1.405 0.810 ;
      RECT 1.720 0.400 1.880 1.140 ;
      RECT 1.720 0.400 1.880 1.530 ;
      RECT 2.740 0.400 2.900 1.140 ;
      RECT 2.740 0.000 2.900 1.140 ;
      RECT 3.250 0.400 3.410 1.140 ;
      RECT 3.215 0.410 3.445 0.810 ;
      RECT 3.250 0.400 3.410 1.140 ;
      RECT 3.250 0.400 3.410 2.010 ;
      RECT 3.760 0.400 3.920 1.140 ;
      RECT 3.760 0.000 3.920 1.140 ;
      RECT 2.230 0.400 2.390 1.140 ;
      RECT 2.195 0.410 2.425 0.810 ;
      RECT 2.740 0.400 2.900 1.140 ;
      RECT 2.740 0.000 2.900 1.140 ;
      RECT 3.760 0.400 3.920 1.140 ;
      RECT 3.760 0.000 3.920 1.140 ;
      RECT 4.270 0.400 4.430 1.140 ;
      RECT 4.235 0.410 4.465 0.810 ;
      RECT 4.780 0.400 4.940 1.140 ;
      RECT 4.780 0.400 4.940 1.530 ;
      RECT 5.290 0.400 5.450 1.140 ;
      RECT 5.290 0.000 5.450 1.140 ;
      RECT 0.190 2.190 0.350 3.310 ;
      RECT 0.190 1.800 0.350 3.310 ;
      RECT 0.700 2.190 0.860 3.310 ;
      RECT 0.665 2.800 0.895 3.200 ;
      RECT 0.700 2.190 0.860 3.310 ;
      RECT 0.665 2.800 0.895 3.200 ;
      RECT 1.210 2.190 1.370 3.310 ;
      RECT 1.210 1.800 1.370 3.310 ;
      RECT 1.720 2.190 1.880 3.310 ;
      RECT 1.685 2.800 1.915 3.200 ;
      RECT 2.230 2.190 2.390 3.310 ;
      RECT 2.230 1.800 2.390 3.310 ;
      RECT 1.210 2.190 1.370 3.310 ;
      RECT 1.210 1.800 1.370 3.310 ;
      RECT 1.720 2.190 1.880 3.310 ;
      RECT 1.685 2.800 1.915 3.200 ;
      RECT 2.230 2.190 2.390 3.310 ;
      RECT 2.230 1.800 2.390 3.310 ;
      RECT 2.195 2.800 2.425 3.200 ;
      RECT 2.740 2.190 2.900 3.310 ;
      RECT 2.740 2.190 2.900 3.780 ;
      RECT 2.740 2.190 2.900 3.310 ;
      RECT 2.740 2.190 2.900 3.780 ;
      RECT 3.250 2.190 3.410 3.310 ;
      RECT 3.215 2.800 3.445 3.200 ;
      RECT 4.780 2.190 4.940 3.310 ;
      RECT 4.780 2.190 4.940 3.780 ;
      RECT 5.290 2.190 5.450 3.310 ;
      RECT 5.255 2.800 5.485 3.200 ;
      RECT 3.250 2.190 3.410 3.310 ;
      RECT 3.215 2.800 3.445 3.200 ;
      RECT 3.760 2.190 3.920 3.310 ;
      RECT 3.760 2.190 3.920 3.780 ;
      RECT 3.760 2.190 3.920 3.310 ;
      RECT 3.760 2.190 3.920 3.780 ;
      RECT 4.270 2.190 4.430 3.310 ;
      RECT 4.270 1.320 4.430 3.310 ;
      RECT 0.090 1.320 0.520 1.530 ;
      RECT 2.570 1.800 3.995 2.010 ;
      RECT 0.700 1.320 1.880 1.530 ;
      RECT 3.590 1.320 5.245 1.530 ;
      RECT 4.610 1.800 5.245 2.010 ;
      RECT 0.190 1.800 2.390 2.010 ;
    LAYER Metal2 ;
      RECT 0.125 0.510 4.495 0.710 ;
      RECT 3.020 0.510 3.220 2.690 ;
      RECT 0.635 2.900 1.955 3.100 ;
      RECT 2.165 2.900 5.515 3.100 ;
  END
END gsl_einvn_4

MACRO gsl_ebufn_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gsl_ebufn_1 0 0 ;
  SIZE 3.840 BY 3.780 ;
  SYMMETRY X Y ;
  SITE GslSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 0.920 0.340 2.690 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.020 0.920 3.220 2.690 ;
    END
  END TE_B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 0.510 0.820 3.100 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.840 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.405 0.400 1.565 1.140 ;
      RECT 1.370 0.410 1.600 0.810 ;
      RECT 1.915 0.400 2.075 1.140 ;
      RECT 1.880 0.410 2.110 0.810 ;
      RECT 1.915 0.400 2.075 1.140 ;
      RECT 1.880 0.410 2.110 0.810 ;
      RECT 2.425 0.400 2.585 1.140 ;
      RECT 2.425 0.000 2.585 1.140 ;
      RECT 2.935 0.400 3.095 0.820 ;
      RECT 2.935 0.400 3.095 1.530 ;
      RECT 3.445 0.400 3.605 0.820 ;
      RECT 3.445 0.000 3.605 0.820 ;
      RECT 0.385 0.400 0.545 0.820 ;
      RECT 0.385 0.000 0.545 0.820 ;
      RECT 0.895 0.400 1.055 0.820 ;
      RECT 0.895 0.400 1.055 1.530 ;
      RECT 1.405 2.190 1.565 3.310 ;
      RECT 1.370 2.800 1.600 3.200 ;
      RECT 1.915 2.190 2.075 3.310 ;
      RECT 1.880 2.800 2.110 3.200 ;
      RECT 1.915 2.190 2.075 3.310 ;
      RECT 1.880 2.800 2.110 3.200 ;
      RECT 2.425 2.190 2.585 3.310 ;
      RECT 2.425 2.190 2.585 3.780 ;
      RECT 2.935 2.670 3.095 3.310 ;
      RECT 2.935 2.670 3.095 3.780 ;
      RECT 3.445 2.670 3.605 3.310 ;
      RECT 3.445 1.320 3.605 3.310 ;
      RECT 0.385 2.670 0.545 3.310 ;
      RECT 0.385 2.670 0.545 3.780 ;
      RECT 0.895 2.670 1.055 3.310 ;
      RECT 0.895 1.320 1.055 3.310 ;
      RECT 0.895 1.320 1.935 1.530 ;
      RECT 2.120 1.320 3.605 1.530 ;
      RECT 2.835 1.800 3.265 2.010 ;
      RECT 0.095 1.320 0.715 1.530 ;
    LAYER Metal2 ;
      RECT 1.580 0.920 1.780 2.690 ;
      RECT 1.850 0.510 2.740 0.710 ;
      RECT 2.540 0.510 2.740 2.690 ;
      RECT 0.620 0.510 1.630 0.710 ;
      RECT 0.620 2.900 1.630 3.100 ;
      RECT 1.840 2.900 2.560 3.100 ;
      RECT 2.060 0.920 2.260 3.100 ;
  END
END gsl_ebufn_1

MACRO gsl_ebufn_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gsl_ebufn_2 0 0 ;
  SIZE 4.800 BY 3.780 ;
  SYMMETRY X Y ;
  SITE GslSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 0.920 0.820 2.690 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.460 0.920 4.660 2.690 ;
    END
  END TE_B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 0.510 1.780 2.690 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.800 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.705 0.400 1.865 1.140 ;
      RECT 1.670 0.410 1.900 0.810 ;
      RECT 2.215 0.400 2.375 1.140 ;
      RECT 2.180 0.410 2.410 0.810 ;
      RECT 1.195 0.400 1.355 1.140 ;
      RECT 1.195 0.400 1.355 1.530 ;
      RECT 1.705 0.400 1.865 1.140 ;
      RECT 1.670 0.410 1.900 0.810 ;
      RECT 2.215 0.400 2.375 1.140 ;
      RECT 2.180 0.410 2.410 0.810 ;
      RECT 2.725 0.400 2.885 1.140 ;
      RECT 2.725 0.000 2.885 1.140 ;
      RECT 2.725 0.400 2.885 1.140 ;
      RECT 2.725 0.000 2.885 1.140 ;
      RECT 3.235 0.400 3.395 1.140 ;
      RECT 3.200 0.410 3.430 0.810 ;
      RECT 3.745 0.400 3.905 0.820 ;
      RECT 3.745 0.400 3.905 1.530 ;
      RECT 4.255 0.400 4.415 0.820 ;
      RECT 4.255 0.000 4.415 0.820 ;
      RECT 0.175 0.400 0.335 0.820 ;
      RECT 0.175 0.400 0.335 2.010 ;
      RECT 0.685 0.400 0.845 0.820 ;
      RECT 0.685 0.000 0.845 0.820 ;
      RECT 1.195 2.190 1.355 3.310 ;
      RECT 1.160 2.800 1.390 3.200 ;
      RECT 1.705 2.190 1.865 3.310 ;
      RECT 1.705 1.800 1.865 3.310 ;
      RECT 1.705 2.190 1.865 3.310 ;
      RECT 1.705 1.800 1.865 3.310 ;
      RECT 2.215 2.190 2.375 3.310 ;
      RECT 2.215 1.800 2.375 3.310 ;
      RECT 2.215 2.190 2.375 3.310 ;
      RECT 2.215 1.800 2.375 3.310 ;
      RECT 2.180 2.800 2.410 3.200 ;
      RECT 2.725 2.190 2.885 3.310 ;
      RECT 2.725 2.190 2.885 3.780 ;
      RECT 2.725 2.190 2.885 3.310 ;
      RECT 2.725 2.190 2.885 3.780 ;
      RECT 3.235 2.190 3.395 3.310 ;
      RECT 3.235 1.800 3.395 3.310 ;
      RECT 3.745 2.670 3.905 3.310 ;
      RECT 3.710 2.800 3.940 3.200 ;
      RECT 4.255 2.670 4.415 3.310 ;
      RECT 4.255 2.670 4.415 3.780 ;
      RECT 0.175 2.670 0.335 3.310 ;
      RECT 0.175 1.800 0.335 3.310 ;
      RECT 0.685 2.670 0.845 3.310 ;
      RECT 0.685 2.670 0.845 3.780 ;
      RECT 0.175 1.800 1.355 2.010 ;
      RECT 1.195 1.320 2.785 1.530 ;
      RECT 1.535 1.800 2.035 2.010 ;
      RECT 2.965 1.320 4.225 1.530 ;
      RECT 3.945 1.800 4.705 2.010 ;
      RECT 0.515 1.320 1.015 1.530 ;
      RECT 2.215 1.800 3.395 2.010 ;
    LAYER Metal2 ;
      RECT 2.150 0.510 3.460 0.710 ;
      RECT 2.540 0.510 2.740 2.690 ;
      RECT 1.220 0.510 1.940 0.710 ;
      RECT 3.670 2.900 4.390 3.100 ;
      RECT 3.980 0.920 4.180 3.100 ;
      RECT 1.130 2.900 3.460 3.100 ;
  END
END gsl_ebufn_2

MACRO gsl_ebufn_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gsl_ebufn_4 0 0 ;
  SIZE 6.720 BY 3.780 ;
  SYMMETRY X Y ;
  SITE GslSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 0.920 0.340 2.690 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.500 0.920 3.700 2.690 ;
    END
  END TE_B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 0.920 1.780 2.690 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.720 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.720 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.285 0.400 1.445 1.140 ;
      RECT 1.250 0.410 1.480 0.810 ;
      RECT 1.795 0.400 1.955 1.140 ;
      RECT 1.795 0.400 1.955 1.530 ;
      RECT 2.305 0.400 2.465 1.140 ;
      RECT 2.270 0.410 2.500 0.810 ;
      RECT 2.815 0.400 2.975 1.140 ;
      RECT 2.815 0.400 2.975 1.530 ;
      RECT 2.815 0.400 2.975 1.140 ;
      RECT 2.815 0.400 2.975 1.530 ;
      RECT 3.325 0.400 3.485 1.140 ;
      RECT 3.290 0.410 3.520 0.810 ;
      RECT 1.795 0.400 1.955 1.140 ;
      RECT 1.795 0.400 1.955 1.530 ;
      RECT 2.305 0.400 2.465 1.140 ;
      RECT 2.270 0.410 2.500 0.810 ;
      RECT 3.325 0.400 3.485 1.140 ;
      RECT 3.290 0.410 3.520 0.810 ;
      RECT 3.835 0.400 3.995 1.140 ;
      RECT 3.835 0.000 3.995 1.140 ;
      RECT 4.855 0.400 5.015 1.140 ;
      RECT 4.855 0.000 5.015 1.140 ;
      RECT 5.365 0.400 5.525 1.140 ;
      RECT 5.330 0.410 5.560 0.810 ;
      RECT 4.345 0.400 4.505 1.140 ;
      RECT 4.310 0.410 4.540 0.810 ;
      RECT 4.855 0.400 5.015 1.140 ;
      RECT 4.855 0.000 5.015 1.140 ;
      RECT 5.365 0.400 5.525 1.140 ;
      RECT 5.330 0.410 5.560 0.810 ;
      RECT 5.875 0.400 6.035 1.140 ;
      RECT 5.875 0.000 6.035 1.140 ;
      RECT 5.875 0.400 6.035 1.140 ;
      RECT 5.875 0.000 6.035 1.140 ;
      RECT 6.385 0.400 6.545 1.140 ;
      RECT 6.350 0.410 6.580 0.810 ;
      RECT 0.265 0.400 0.425 1.140 ;
      RECT 0.265 0.000 0.425 1.140 ;
      RECT 0.775 0.400 0.935 1.140 ;
      RECT 0.775 0.400 0.935 2.010 ;
      RECT 1.795 2.190 1.955 3.310 ;
      RECT 1.795 1.320 1.955 3.310 ;
      RECT 2.305 2.190 2.465 3.310 ;
      RECT 2.305 1.800 2.465 3.310 ;
      RECT 2.270 2.800 2.500 3.200 ;
      RECT 1.285 2.190 1.445 3.310 ;
      RECT 1.250 2.800 1.480 3.200 ;
      RECT 1.795 2.190 1.955 3.310 ;
      RECT 1.795 1.320 1.955 3.310 ;
      RECT 2.305 2.190 2.465 3.310 ;
      RECT 2.270 2.800 2.500 3.200 ;
      RECT 2.815 2.190 2.975 3.310 ;
      RECT 2.815 1.320 2.975 3.310 ;
      RECT 2.815 2.190 2.975 3.310 ;
      RECT 2.815 1.320 2.975 3.310 ;
      RECT 3.325 2.190 3.485 3.310 ;
      RECT 3.290 2.800 3.520 3.200 ;
      RECT 5.365 2.190 5.525 3.310 ;
      RECT 5.365 2.190 5.525 3.780 ;
      RECT 5.875 2.190 6.035 3.310 ;
      RECT 5.840 2.800 6.070 3.200 ;
      RECT 3.325 2.190 3.485 3.310 ;
      RECT 3.290 2.800 3.520 3.200 ;
      RECT 3.835 2.190 3.995 3.310 ;
      RECT 3.835 2.190 3.995 3.780 ;
      RECT 3.835 2.190 3.995 3.310 ;
      RECT 3.835 2.190 3.995 3.780 ;
      RECT 4.345 2.190 4.505 3.310 ;
      RECT 4.310 2.800 4.540 3.200 ;
      RECT 5.875 2.190 6.035 3.310 ;
      RECT 5.840 2.800 6.070 3.200 ;
      RECT 6.385 2.190 6.545 3.310 ;
      RECT 6.385 2.190 6.545 3.780 ;
      RECT 4.855 2.190 5.015 3.310 ;
      RECT 4.855 1.320 5.015 3.310 ;
      RECT 5.365 2.190 5.525 3.310 ;
      RECT 5.365 2.190 5.525 3.780 ;
      RECT 0.265 2.190 0.425 3.310 ;
      RECT 0.265 2.190 0.425 3.780 ;
      RECT 0.775 2.190 0.935 3.310 ;
      RECT 0.775 1.800 0.935 3.310 ;
      RECT 0.740 2.800 0.970 3.200 ;
      RECT 0.090 1.800 1.125 2.010 ;
      RECT 1.115 1.320 3.480 1.530 ;
      RECT 3.660 1.320 6.145 1.530 ;
      RECT 3.155 1.800 4.675 2.010 ;
      RECT 0.090 1.320 0.595 1.530 ;
      RECT 2.135 1.800 2.635 2.010 ;
    LAYER Metal2 ;
      RECT 0.105 2.900 1.000 3.100 ;
      RECT 0.105 0.510 5.590 0.710 ;
      RECT 1.100 0.510 1.300 2.690 ;
      RECT 5.800 0.510 6.610 0.710 ;
      RECT 5.900 0.510 6.100 2.690 ;
      RECT 1.220 2.900 6.100 3.100 ;
  END
END gsl_ebufn_4

END LIBRARY
