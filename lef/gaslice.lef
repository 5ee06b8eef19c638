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
      RECT 0.400 1.800 0.865 2.010 ;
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
      RECT 0.195 0.400 0.355 1.140 ;
      RECT 0.195 0.000 0.355 1.140 ;
      RECT 0.705 0.400 0.865 1.140 ;
      RECT 0.705 0.400 0.865 1.530 ;
      RECT 0.195 2.190 0.355 3.310 ;
      RECT 0.195 2.190 0.355 3.780 ;
      RECT 0.705 2.190 0.865 3.310 ;
      RECT 0.705 1.320 0.865 3.310 ;
      RECT 0.095 1.800 0.525 2.010 ;
      RECT 0.435 1.320 0.865 1.530 ;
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
      RECT 0.435 1.320 0.865 1.530 ;
      RECT 1.045 1.320 1.475 1.530 ;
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
      RECT 0.685 0.400 0.845 1.530 ;
      RECT 1.195 0.400 1.355 1.140 ;
      RECT 1.195 0.000 1.355 1.140 ;
      RECT 1.705 0.400 1.865 1.140 ;
      RECT 1.705 0.400 1.865 1.530 ;
      RECT 2.215 0.400 2.375 1.140 ;
      RECT 2.215 0.000 2.375 1.140 ;
      RECT 1.195 0.400 1.355 1.140 ;
      RECT 1.195 0.000 1.355 1.140 ;
      RECT 1.705 0.400 1.865 1.140 ;
      RECT 1.705 0.400 1.865 1.530 ;
      RECT 0.175 0.400 0.335 1.140 ;
      RECT 0.175 0.000 0.335 1.140 ;
      RECT 0.685 0.400 0.845 1.140 ;
      RECT 0.685 0.400 0.845 1.530 ;
      RECT 1.195 2.190 1.355 3.310 ;
      RECT 1.195 2.190 1.355 3.780 ;
      RECT 1.705 2.190 1.865 3.310 ;
      RECT 1.705 1.320 1.865 3.310 ;
      RECT 0.685 2.190 0.845 3.310 ;
      RECT 0.685 1.320 0.845 3.310 ;
      RECT 1.195 2.190 1.355 3.310 ;
      RECT 1.195 2.190 1.355 3.780 ;
      RECT 1.705 2.190 1.865 3.310 ;
      RECT 1.705 1.320 1.865 3.310 ;
      RECT 2.215 2.190 2.375 3.310 ;
      RECT 2.215 2.190 2.375 3.780 ;
      RECT 0.175 2.190 0.335 3.310 ;
      RECT 0.175 2.190 0.335 3.780 ;
      RECT 0.685 2.190 0.845 3.310 ;
      RECT 0.685 1.320 0.845 3.310 ;
      RECT 1.025 1.800 1.455 2.010 ;
      RECT 0.685 1.320 1.865 1.530 ;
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
      RECT 0.700 0.400 0.860 2.010 ;
      RECT 1.210 0.400 1.370 1.140 ;
      RECT 1.210 0.000 1.370 1.140 ;
      RECT 1.720 0.400 1.880 1.140 ;
      RECT 1.720 0.400 1.880 1.530 ;
      RECT 0.190 2.470 0.350 3.310 ;
      RECT 0.190 2.470 0.350 3.780 ;
      RECT 0.700 2.470 0.860 3.310 ;
      RECT 0.700 1.800 0.860 3.310 ;
      RECT 1.210 2.190 1.370 3.310 ;
      RECT 1.210 2.190 1.370 3.780 ;
      RECT 1.720 2.190 1.880 3.310 ;
      RECT 1.720 1.320 1.880 3.310 ;
      RECT 0.090 1.320 0.520 1.530 ;
      RECT 0.700 1.800 1.540 2.010 ;
      RECT 1.450 1.320 1.880 1.530 ;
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
      RECT 1.195 0.400 1.355 1.140 ;
      RECT 1.195 0.400 1.355 1.530 ;
      RECT 1.705 0.400 1.865 1.140 ;
      RECT 1.705 0.000 1.865 1.140 ;
      RECT 1.705 0.400 1.865 1.140 ;
      RECT 1.705 0.000 1.865 1.140 ;
      RECT 2.215 0.400 2.375 1.140 ;
      RECT 2.215 0.400 2.375 1.530 ;
      RECT 2.215 0.400 2.375 1.140 ;
      RECT 2.215 0.400 2.375 1.530 ;
      RECT 2.725 0.400 2.885 1.140 ;
      RECT 2.725 0.000 2.885 1.140 ;
      RECT 0.685 0.400 0.845 1.140 ;
      RECT 0.685 0.000 0.845 1.140 ;
      RECT 1.195 0.400 1.355 1.140 ;
      RECT 1.195 0.400 1.355 1.530 ;
      RECT 0.175 2.190 0.335 3.310 ;
      RECT 0.175 1.800 0.335 3.310 ;
      RECT 0.685 2.190 0.845 3.310 ;
      RECT 0.685 2.190 0.845 3.780 ;
      RECT 2.215 2.190 2.375 3.310 ;
      RECT 2.215 1.320 2.375 3.310 ;
      RECT 2.725 2.190 2.885 3.310 ;
      RECT 2.725 2.190 2.885 3.780 ;
      RECT 1.195 2.190 1.355 3.310 ;
      RECT 1.160 2.800 1.390 3.200 ;
      RECT 1.705 2.190 1.865 3.310 ;
      RECT 1.705 2.190 1.865 3.780 ;
      RECT 0.685 2.190 0.845 3.310 ;
      RECT 0.685 2.190 0.845 3.780 ;
      RECT 1.195 2.190 1.355 3.310 ;
      RECT 1.160 2.800 1.390 3.200 ;
      RECT 1.705 2.190 1.865 3.310 ;
      RECT 1.705 2.190 1.865 3.780 ;
      RECT 2.215 2.190 2.375 3.310 ;
      RECT 2.215 1.320 2.375 3.310 ;
      RECT 0.095 1.320 0.640 1.530 ;
      RECT 0.175 1.800 1.235 2.010 ;
      RECT 1.195 1.320 2.375 1.530 ;
    LAYER Metal2 ;
      RECT 0.110 0.510 0.830 0.710 ;
      RECT 0.620 0.510 0.820 2.690 ;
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
        RECT 5.420 0.510 5.620 3.100 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.460 0.510 4.660 2.690 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 0.920 1.780 2.690 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 0.510 0.340 2.690 ;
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
      RECT 2.215 0.400 2.375 0.820 ;
      RECT 2.215 0.000 2.375 0.820 ;
      RECT 2.725 0.400 2.885 0.820 ;
      RECT 2.690 0.410 2.920 0.810 ;
      RECT 4.765 0.400 4.925 0.950 ;
      RECT 4.765 0.400 4.925 1.530 ;
      RECT 5.275 0.400 5.435 0.950 ;
      RECT 5.240 0.410 5.470 0.810 ;
      RECT 3.235 0.400 3.395 0.950 ;
      RECT 3.200 0.410 3.430 0.810 ;
      RECT 3.745 0.400 3.905 0.950 ;
      RECT 3.745 0.400 3.905 1.530 ;
      RECT 1.705 0.400 1.865 0.820 ;
      RECT 1.670 0.410 1.900 0.810 ;
      RECT 2.215 0.400 2.375 0.820 ;
      RECT 2.215 0.000 2.375 0.820 ;
      RECT 0.175 0.400 0.335 1.140 ;
      RECT 0.140 0.410 0.370 0.810 ;
      RECT 0.685 0.400 0.845 1.140 ;
      RECT 0.685 0.000 0.845 1.140 ;
      RECT 3.235 2.670 3.395 3.310 ;
      RECT 3.235 2.670 3.395 3.780 ;
      RECT 3.745 2.670 3.905 3.310 ;
      RECT 3.745 1.800 3.905 3.310 ;
      RECT 2.215 2.470 2.375 3.310 ;
      RECT 2.180 2.800 2.410 3.200 ;
      RECT 2.725 2.470 2.885 3.310 ;
      RECT 2.690 2.800 2.920 3.200 ;
      RECT 4.765 2.470 4.925 3.310 ;
      RECT 4.765 1.800 4.925 3.310 ;
      RECT 5.275 2.470 5.435 3.310 ;
      RECT 5.275 1.320 5.435 3.310 ;
      RECT 1.195 2.670 1.355 3.310 ;
      RECT 1.160 2.800 1.390 3.200 ;
      RECT 1.705 2.670 1.865 3.310 ;
      RECT 1.705 2.670 1.865 3.780 ;
      RECT 0.175 2.190 0.335 3.310 ;
      RECT 0.175 1.800 0.335 3.310 ;
      RECT 0.685 2.190 0.845 3.310 ;
      RECT 0.685 2.190 0.845 3.780 ;
      RECT 1.530 1.800 2.055 2.010 ;
      RECT 2.235 1.800 4.095 2.010 ;
      RECT 0.175 1.320 5.435 1.530 ;
      RECT 4.275 1.800 5.095 2.010 ;
      RECT 0.920 1.800 1.350 2.010 ;
      RECT 0.090 1.800 0.520 2.010 ;
    LAYER Metal2 ;
      RECT 2.140 0.510 2.950 0.710 ;
      RECT 2.540 0.510 2.740 2.690 ;
      RECT 4.870 0.510 5.620 0.710 ;
      RECT 2.660 2.900 5.655 3.100 ;
      RECT 1.730 2.900 2.450 3.100 ;
      RECT 2.060 0.920 2.260 3.100 ;
      RECT 3.160 0.510 4.660 0.710 ;
      RECT 1.035 0.510 1.930 0.710 ;
      RECT 0.105 2.900 1.520 3.100 ;
      RECT 1.100 0.510 1.300 3.100 ;
      RECT 0.105 0.510 0.825 0.710 ;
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
        RECT 3.500 0.920 3.700 2.690 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.420 0.510 5.620 2.690 ;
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
      RECT 2.785 0.400 2.945 1.530 ;
      RECT 3.295 0.400 3.455 0.820 ;
      RECT 3.295 0.000 3.455 0.820 ;
      RECT 0.235 0.400 0.395 0.950 ;
      RECT 0.235 0.400 0.395 2.010 ;
      RECT 0.745 0.400 0.905 0.950 ;
      RECT 0.745 0.400 0.905 1.530 ;
      RECT 1.765 0.400 1.925 0.950 ;
      RECT 1.730 0.410 1.960 0.810 ;
      RECT 2.275 0.400 2.435 0.950 ;
      RECT 2.240 0.410 2.470 0.810 ;
      RECT 3.805 0.400 3.965 0.820 ;
      RECT 3.805 0.000 3.965 0.820 ;
      RECT 4.315 0.400 4.475 0.820 ;
      RECT 4.315 0.400 4.475 1.530 ;
      RECT 4.280 0.410 4.510 0.810 ;
      RECT 5.335 0.400 5.495 1.140 ;
      RECT 5.300 0.410 5.530 0.810 ;
      RECT 5.845 0.400 6.005 1.140 ;
      RECT 5.845 0.000 6.005 1.140 ;
      RECT 4.825 0.400 4.985 1.140 ;
      RECT 4.825 0.000 4.985 1.140 ;
      RECT 5.335 0.400 5.495 1.140 ;
      RECT 5.300 0.410 5.530 0.810 ;
      RECT 2.785 2.670 2.945 3.310 ;
      RECT 2.785 2.670 2.945 3.780 ;
      RECT 3.295 2.670 3.455 3.310 ;
      RECT 3.260 2.800 3.490 3.200 ;
      RECT 1.765 2.470 1.925 3.310 ;
      RECT 1.765 1.800 1.925 3.310 ;
      RECT 2.275 2.470 2.435 3.310 ;
      RECT 2.240 2.800 2.470 3.200 ;
      RECT 0.235 2.470 0.395 3.310 ;
      RECT 0.200 2.800 0.430 3.200 ;
      RECT 0.745 2.470 0.905 3.310 ;
      RECT 0.745 1.800 0.905 3.310 ;
      RECT 3.805 2.670 3.965 3.310 ;
      RECT 3.805 2.670 3.965 3.780 ;
      RECT 4.315 2.670 4.475 3.310 ;
      RECT 4.315 1.320 4.475 3.310 ;
      RECT 4.825 2.190 4.985 3.310 ;
      RECT 4.825 2.190 4.985 3.780 ;
      RECT 5.335 2.190 5.495 3.310 ;
      RECT 5.335 1.320 5.495 3.310 ;
      RECT 5.300 2.800 5.530 3.200 ;
      RECT 5.335 2.190 5.495 3.310 ;
      RECT 5.300 2.800 5.530 3.200 ;
      RECT 5.845 2.190 6.005 3.310 ;
      RECT 5.845 2.190 6.005 3.780 ;
      RECT 3.455 1.320 4.130 1.530 ;
      RECT 1.575 1.320 3.275 1.530 ;
      RECT 0.575 1.320 1.395 1.530 ;
      RECT 0.175 1.800 4.135 2.010 ;
      RECT 4.310 1.320 5.095 1.530 ;
      RECT 5.275 1.320 5.705 1.530 ;
    LAYER Metal2 ;
      RECT 2.710 2.900 3.520 3.100 ;
      RECT 3.020 0.920 3.220 3.100 ;
      RECT 1.035 2.900 2.500 3.100 ;
      RECT 2.200 0.510 2.920 0.710 ;
      RECT 2.540 0.510 2.740 2.690 ;
      RECT 0.140 0.510 1.990 0.710 ;
      RECT 0.105 2.900 0.825 3.100 ;
      RECT 3.430 0.510 5.060 0.710 ;
      RECT 5.270 0.510 5.990 0.710 ;
      RECT 3.730 2.900 5.560 3.100 ;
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
        RECT 2.060 0.920 2.260 2.690 ;
    END
  END TE_B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 0.920 0.820 3.100 ;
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
      RECT 0.445 0.400 0.605 1.140 ;
      RECT 0.445 0.400 0.605 1.530 ;
      RECT 0.955 0.400 1.115 1.140 ;
      RECT 0.920 0.410 1.150 0.810 ;
      RECT 0.955 0.400 1.115 1.140 ;
      RECT 0.920 0.410 1.150 0.810 ;
      RECT 1.465 0.400 1.625 1.140 ;
      RECT 1.465 0.000 1.625 1.140 ;
      RECT 1.975 0.400 2.135 0.820 ;
      RECT 1.975 0.400 2.135 1.530 ;
      RECT 2.485 0.400 2.645 0.820 ;
      RECT 2.485 0.000 2.645 0.820 ;
      RECT 0.445 2.190 0.605 3.310 ;
      RECT 0.410 2.800 0.640 3.200 ;
      RECT 0.955 2.190 1.115 3.310 ;
      RECT 0.955 1.800 1.115 3.310 ;
      RECT 0.955 2.190 1.115 3.310 ;
      RECT 0.955 1.800 1.115 3.310 ;
      RECT 1.465 2.190 1.625 3.310 ;
      RECT 1.465 2.190 1.625 3.780 ;
      RECT 1.975 2.670 2.135 3.310 ;
      RECT 1.975 2.670 2.135 3.780 ;
      RECT 2.485 2.670 2.645 3.310 ;
      RECT 2.485 1.320 2.645 3.310 ;
      RECT 0.095 1.800 0.775 2.010 ;
      RECT 0.445 1.320 0.900 1.530 ;
      RECT 1.155 1.320 2.645 1.530 ;
      RECT 1.875 1.800 2.305 2.010 ;
      RECT 0.955 1.800 1.385 2.010 ;
    LAYER Metal2 ;
      RECT 0.580 0.510 1.300 0.710 ;
      RECT 1.100 0.510 1.300 2.690 ;
      RECT 0.105 2.900 0.825 3.100 ;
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
        RECT 1.100 0.920 1.300 2.690 ;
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
      RECT 0.190 0.400 0.350 1.140 ;
      RECT 0.155 0.410 0.385 0.810 ;
      RECT 0.700 0.400 0.860 1.140 ;
      RECT 0.700 0.400 0.860 2.010 ;
      RECT 0.700 0.400 0.860 1.140 ;
      RECT 0.700 0.400 0.860 2.010 ;
      RECT 1.210 0.400 1.370 1.140 ;
      RECT 1.175 0.410 1.405 0.810 ;
      RECT 1.720 0.400 1.880 1.140 ;
      RECT 1.720 0.000 1.880 1.140 ;
      RECT 2.230 0.400 2.390 1.140 ;
      RECT 2.195 0.410 2.425 0.810 ;
      RECT 1.210 0.400 1.370 1.140 ;
      RECT 1.175 0.410 1.405 0.810 ;
      RECT 1.720 0.400 1.880 1.140 ;
      RECT 1.720 0.000 1.880 1.140 ;
      RECT 2.740 0.400 2.900 0.820 ;
      RECT 2.740 0.400 2.900 1.530 ;
      RECT 2.705 0.410 2.935 0.810 ;
      RECT 3.250 0.400 3.410 0.820 ;
      RECT 3.250 0.000 3.410 0.820 ;
      RECT 0.190 2.190 0.350 3.310 ;
      RECT 0.155 2.800 0.385 3.200 ;
      RECT 0.700 2.190 0.860 3.310 ;
      RECT 0.700 1.800 0.860 3.310 ;
      RECT 0.700 2.190 0.860 3.310 ;
      RECT 0.700 1.800 0.860 3.310 ;
      RECT 1.210 2.190 1.370 3.310 ;
      RECT 1.175 2.800 1.405 3.200 ;
      RECT 1.720 2.190 1.880 3.310 ;
      RECT 1.720 2.190 1.880 3.780 ;
      RECT 2.230 2.190 2.390 3.310 ;
      RECT 2.195 2.800 2.425 3.200 ;
      RECT 1.210 2.190 1.370 3.310 ;
      RECT 1.175 2.800 1.405 3.200 ;
      RECT 1.720 2.190 1.880 3.310 ;
      RECT 1.720 2.190 1.880 3.780 ;
      RECT 2.740 2.670 2.900 3.310 ;
      RECT 2.740 1.320 2.900 3.310 ;
      RECT 3.250 2.670 3.410 3.310 ;
      RECT 3.250 2.670 3.410 3.780 ;
      RECT 0.090 1.320 0.520 1.530 ;
      RECT 0.700 1.800 1.345 2.010 ;
      RECT 1.800 1.320 2.900 1.530 ;
      RECT 3.080 1.800 3.750 2.010 ;
    LAYER Metal2 ;
      RECT 0.125 0.510 2.455 0.710 ;
      RECT 1.580 0.510 1.780 2.690 ;
      RECT 2.665 0.510 3.385 0.710 ;
      RECT 2.540 0.920 2.740 2.690 ;
      RECT 0.125 2.900 2.455 3.100 ;
      RECT 0.620 0.920 0.820 3.100 ;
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
        RECT 1.100 0.510 1.300 2.690 ;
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
      RECT 0.820 0.400 0.980 1.140 ;
      RECT 0.820 0.400 0.980 1.530 ;
      RECT 1.330 0.400 1.490 1.140 ;
      RECT 1.295 0.410 1.525 0.810 ;
      RECT 1.840 0.400 2.000 1.140 ;
      RECT 1.840 0.400 2.000 1.530 ;
      RECT 2.350 0.400 2.510 1.140 ;
      RECT 2.315 0.410 2.545 0.810 ;
      RECT 1.330 0.400 1.490 1.140 ;
      RECT 1.295 0.410 1.525 0.810 ;
      RECT 1.840 0.400 2.000 1.140 ;
      RECT 1.840 0.400 2.000 1.530 ;
      RECT 0.310 0.400 0.470 1.140 ;
      RECT 0.275 0.410 0.505 0.810 ;
      RECT 0.820 0.400 0.980 1.140 ;
      RECT 0.820 0.400 0.980 1.530 ;
      RECT 3.880 0.400 4.040 1.140 ;
      RECT 3.880 0.400 4.040 1.530 ;
      RECT 4.390 0.400 4.550 1.140 ;
      RECT 4.390 0.000 4.550 1.140 ;
      RECT 3.370 0.400 3.530 1.140 ;
      RECT 3.370 0.000 3.530 1.140 ;
      RECT 3.880 0.400 4.040 1.140 ;
      RECT 3.880 0.400 4.040 1.530 ;
      RECT 4.390 0.400 4.550 1.140 ;
      RECT 4.390 0.000 4.550 1.140 ;
      RECT 4.900 0.400 5.060 1.140 ;
      RECT 4.900 0.400 5.060 1.530 ;
      RECT 4.900 0.400 5.060 1.140 ;
      RECT 4.900 0.400 5.060 1.530 ;
      RECT 5.410 0.400 5.570 1.140 ;
      RECT 5.410 0.000 5.570 1.140 ;
      RECT 2.860 0.400 3.020 1.140 ;
      RECT 2.825 0.410 3.055 0.810 ;
      RECT 3.370 0.400 3.530 1.140 ;
      RECT 3.370 0.000 3.530 1.140 ;
      RECT 1.330 2.190 1.490 3.310 ;
      RECT 1.295 2.800 1.525 3.200 ;
      RECT 1.840 2.190 2.000 3.310 ;
      RECT 1.840 1.800 2.000 3.310 ;
      RECT 0.820 2.190 0.980 3.310 ;
      RECT 0.820 1.800 0.980 3.310 ;
      RECT 1.330 2.190 1.490 3.310 ;
      RECT 1.295 2.800 1.525 3.200 ;
      RECT 0.310 2.190 0.470 3.310 ;
      RECT 0.310 1.800 0.470 3.310 ;
      RECT 0.275 2.800 0.505 3.200 ;
      RECT 0.820 2.190 0.980 3.310 ;
      RECT 0.820 1.800 0.980 3.310 ;
      RECT 1.840 2.190 2.000 3.310 ;
      RECT 1.840 1.800 2.000 3.310 ;
      RECT 2.350 2.190 2.510 3.310 ;
      RECT 2.315 2.800 2.545 3.200 ;
      RECT 3.880 2.190 4.040 3.310 ;
      RECT 3.880 2.190 4.040 3.780 ;
      RECT 4.390 2.190 4.550 3.310 ;
      RECT 4.355 2.800 4.585 3.200 ;
      RECT 2.860 2.190 3.020 3.310 ;
      RECT 2.860 2.190 3.020 3.780 ;
      RECT 3.370 2.190 3.530 3.310 ;
      RECT 3.335 2.800 3.565 3.200 ;
      RECT 2.350 2.190 2.510 3.310 ;
      RECT 2.315 2.800 2.545 3.200 ;
      RECT 2.860 2.190 3.020 3.310 ;
      RECT 2.860 2.190 3.020 3.780 ;
      RECT 3.370 2.190 3.530 3.310 ;
      RECT 3.335 2.800 3.565 3.200 ;
      RECT 3.880 2.190 4.040 3.310 ;
      RECT 3.880 2.190 4.040 3.780 ;
      RECT 4.900 2.190 5.060 3.310 ;
      RECT 4.865 2.800 5.095 3.200 ;
      RECT 5.410 2.190 5.570 3.310 ;
      RECT 5.410 2.190 5.570 3.780 ;
      RECT 0.090 1.320 0.520 1.530 ;
      RECT 0.815 1.320 5.060 1.530 ;
      RECT 0.820 1.800 2.505 2.010 ;
      RECT 5.240 1.320 5.670 1.530 ;
      RECT 4.730 1.800 5.185 2.010 ;
      RECT 0.090 1.800 0.640 2.010 ;
    LAYER Metal2 ;
      RECT 0.205 0.510 2.575 0.710 ;
      RECT 2.785 0.510 5.620 0.710 ;
      RECT 4.825 2.900 5.655 3.100 ;
      RECT 5.420 0.510 5.620 3.100 ;
      RECT 0.205 2.900 4.615 3.100 ;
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
        RECT 1.100 0.920 1.300 2.690 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.540 0.920 2.740 2.690 ;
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
      RECT 1.285 0.400 1.445 1.140 ;
      RECT 1.250 0.410 1.480 0.810 ;
      RECT 1.795 0.400 1.955 1.140 ;
      RECT 1.760 0.410 1.990 0.810 ;
      RECT 1.795 0.400 1.955 1.140 ;
      RECT 1.795 0.400 1.955 1.530 ;
      RECT 1.760 0.410 1.990 0.810 ;
      RECT 2.305 0.400 2.465 1.140 ;
      RECT 2.305 0.000 2.465 1.140 ;
      RECT 2.815 0.400 2.975 0.820 ;
      RECT 2.815 0.400 2.975 1.530 ;
      RECT 3.325 0.400 3.485 0.820 ;
      RECT 3.325 0.000 3.485 0.820 ;
      RECT 0.265 0.400 0.425 0.820 ;
      RECT 0.265 0.400 0.425 2.010 ;
      RECT 0.775 0.400 0.935 0.820 ;
      RECT 0.775 0.000 0.935 0.820 ;
      RECT 1.285 2.190 1.445 3.310 ;
      RECT 1.250 2.800 1.480 3.200 ;
      RECT 1.795 2.190 1.955 3.310 ;
      RECT 1.760 2.800 1.990 3.200 ;
      RECT 1.795 2.190 1.955 3.310 ;
      RECT 1.760 2.800 1.990 3.200 ;
      RECT 2.305 2.190 2.465 3.310 ;
      RECT 2.305 2.190 2.465 3.780 ;
      RECT 2.815 2.670 2.975 3.310 ;
      RECT 2.815 2.670 2.975 3.780 ;
      RECT 3.325 2.670 3.485 3.310 ;
      RECT 3.290 2.800 3.520 3.200 ;
      RECT 0.265 2.670 0.425 3.310 ;
      RECT 0.265 1.800 0.425 3.310 ;
      RECT 0.775 2.670 0.935 3.310 ;
      RECT 0.775 2.670 0.935 3.780 ;
      RECT 0.265 1.800 1.825 2.010 ;
      RECT 1.525 1.320 1.955 1.530 ;
      RECT 2.135 1.320 3.265 1.530 ;
      RECT 2.495 1.800 3.240 2.010 ;
      RECT 0.605 1.320 1.345 1.530 ;
    LAYER Metal2 ;
      RECT 1.580 0.920 1.780 2.690 ;
      RECT 1.720 0.510 2.440 0.710 ;
      RECT 0.620 0.510 1.510 0.710 ;
      RECT 0.620 2.900 1.510 3.100 ;
      RECT 3.015 2.900 3.735 3.100 ;
      RECT 3.020 0.920 3.220 3.100 ;
      RECT 1.720 2.900 2.440 3.100 ;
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
        RECT 2.060 0.920 2.260 2.690 ;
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
      RECT 1.250 0.400 1.410 1.140 ;
      RECT 1.250 0.400 1.410 1.530 ;
      RECT 1.215 0.410 1.445 0.810 ;
      RECT 1.760 0.400 1.920 1.140 ;
      RECT 1.760 0.400 1.920 1.530 ;
      RECT 1.760 0.400 1.920 1.140 ;
      RECT 1.760 0.400 1.920 1.530 ;
      RECT 2.270 0.400 2.430 1.140 ;
      RECT 2.235 0.410 2.465 0.810 ;
      RECT 2.780 0.400 2.940 1.140 ;
      RECT 2.780 0.000 2.940 1.140 ;
      RECT 3.290 0.400 3.450 1.140 ;
      RECT 3.255 0.410 3.485 0.810 ;
      RECT 2.270 0.400 2.430 1.140 ;
      RECT 2.235 0.410 2.465 0.810 ;
      RECT 2.780 0.400 2.940 1.140 ;
      RECT 2.780 0.000 2.940 1.140 ;
      RECT 3.800 0.400 3.960 0.820 ;
      RECT 3.800 0.000 3.960 0.820 ;
      RECT 4.310 0.400 4.470 0.820 ;
      RECT 4.275 0.410 4.505 0.810 ;
      RECT 0.230 0.400 0.390 0.820 ;
      RECT 0.230 0.000 0.390 0.820 ;
      RECT 0.740 0.400 0.900 0.820 ;
      RECT 0.740 0.400 0.900 2.010 ;
      RECT 1.250 2.190 1.410 3.310 ;
      RECT 1.215 2.800 1.445 3.200 ;
      RECT 1.760 2.190 1.920 3.310 ;
      RECT 1.760 1.320 1.920 3.310 ;
      RECT 1.760 2.190 1.920 3.310 ;
      RECT 1.760 1.320 1.920 3.310 ;
      RECT 2.270 2.190 2.430 3.310 ;
      RECT 2.235 2.800 2.465 3.200 ;
      RECT 2.270 2.190 2.430 3.310 ;
      RECT 2.235 2.800 2.465 3.200 ;
      RECT 2.780 2.190 2.940 3.310 ;
      RECT 2.780 2.190 2.940 3.780 ;
      RECT 2.780 2.190 2.940 3.310 ;
      RECT 2.780 2.190 2.940 3.780 ;
      RECT 3.290 2.190 3.450 3.310 ;
      RECT 3.255 2.800 3.485 3.200 ;
      RECT 3.800 2.670 3.960 3.310 ;
      RECT 3.800 2.670 3.960 3.780 ;
      RECT 4.310 2.670 4.470 3.310 ;
      RECT 4.275 2.800 4.505 3.200 ;
      RECT 0.230 2.670 0.390 3.310 ;
      RECT 0.230 2.670 0.390 3.780 ;
      RECT 0.740 2.670 0.900 3.310 ;
      RECT 0.740 1.800 0.900 3.310 ;
      RECT 0.740 1.800 1.580 2.010 ;
      RECT 1.145 1.320 1.575 1.530 ;
      RECT 1.755 1.320 2.305 1.530 ;
      RECT 2.605 1.320 4.225 1.530 ;
      RECT 2.485 1.800 4.135 2.010 ;
      RECT 0.095 1.800 0.560 2.010 ;
    LAYER Metal2 ;
      RECT 0.205 0.510 3.765 0.710 ;
      RECT 3.975 0.510 4.695 0.710 ;
      RECT 3.725 2.900 4.535 3.100 ;
      RECT 3.980 0.510 4.180 3.100 ;
      RECT 0.205 2.900 3.515 3.100 ;
      RECT 2.540 0.920 2.740 3.100 ;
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
        RECT 0.620 0.920 0.820 2.690 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.380 0.920 6.580 2.690 ;
    END
  END TE_B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.020 0.920 3.220 3.100 ;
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
      RECT 1.765 0.400 1.925 1.140 ;
      RECT 1.730 0.410 1.960 0.810 ;
      RECT 2.275 0.400 2.435 1.140 ;
      RECT 2.275 0.400 2.435 1.530 ;
      RECT 2.785 0.400 2.945 1.140 ;
      RECT 2.750 0.410 2.980 0.810 ;
      RECT 3.295 0.400 3.455 1.140 ;
      RECT 3.295 0.400 3.455 1.530 ;
      RECT 2.275 0.400 2.435 1.140 ;
      RECT 2.275 0.400 2.435 1.530 ;
      RECT 2.785 0.400 2.945 1.140 ;
      RECT 2.750 0.410 2.980 0.810 ;
      RECT 1.255 0.400 1.415 1.140 ;
      RECT 1.255 0.400 1.415 1.530 ;
      RECT 1.765 0.400 1.925 1.140 ;
      RECT 1.730 0.410 1.960 0.810 ;
      RECT 3.805 0.400 3.965 1.140 ;
      RECT 3.805 0.000 3.965 1.140 ;
      RECT 4.315 0.400 4.475 1.140 ;
      RECT 4.280 0.410 4.510 0.810 ;
      RECT 4.315 0.400 4.475 1.140 ;
      RECT 4.315 0.400 4.475 1.530 ;
      RECT 4.280 0.410 4.510 0.810 ;
      RECT 4.825 0.400 4.985 1.140 ;
      RECT 4.825 0.000 4.985 1.140 ;
      RECT 5.335 0.400 5.495 1.140 ;
      RECT 5.300 0.410 5.530 0.810 ;
      RECT 5.845 0.400 6.005 1.140 ;
      RECT 5.845 0.000 6.005 1.140 ;
      RECT 4.825 0.400 4.985 1.140 ;
      RECT 4.825 0.000 4.985 1.140 ;
      RECT 5.335 0.400 5.495 1.140 ;
      RECT 5.300 0.410 5.530 0.810 ;
      RECT 5.845 0.400 6.005 1.140 ;
      RECT 5.845 0.000 6.005 1.140 ;
      RECT 6.355 0.400 6.515 1.140 ;
      RECT 6.320 0.410 6.550 0.810 ;
      RECT 0.235 0.400 0.395 1.140 ;
      RECT 0.235 0.400 0.395 2.010 ;
      RECT 0.745 0.400 0.905 1.140 ;
      RECT 0.745 0.000 0.905 1.140 ;
      RECT 2.785 2.190 2.945 3.310 ;
      RECT 2.750 2.800 2.980 3.200 ;
      RECT 3.295 2.190 3.455 3.310 ;
      RECT 3.295 1.800 3.455 3.310 ;
      RECT 1.765 2.190 1.925 3.310 ;
      RECT 1.765 1.320 1.925 3.310 ;
      RECT 2.275 2.190 2.435 3.310 ;
      RECT 2.240 2.800 2.470 3.200 ;
      RECT 2.275 2.190 2.435 3.310 ;
      RECT 2.275 1.800 2.435 3.310 ;
      RECT 2.240 2.800 2.470 3.200 ;
      RECT 2.785 2.190 2.945 3.310 ;
      RECT 2.750 2.800 2.980 3.200 ;
      RECT 1.255 2.190 1.415 3.310 ;
      RECT 1.220 2.800 1.450 3.200 ;
      RECT 1.765 2.190 1.925 3.310 ;
      RECT 1.765 1.320 1.925 3.310 ;
      RECT 5.335 2.190 5.495 3.310 ;
      RECT 5.335 2.190 5.495 3.780 ;
      RECT 5.845 2.190 6.005 3.310 ;
      RECT 5.845 1.800 6.005 3.310 ;
      RECT 3.295 2.190 3.455 3.310 ;
      RECT 3.295 1.800 3.455 3.310 ;
      RECT 3.805 2.190 3.965 3.310 ;
      RECT 3.805 2.190 3.965 3.780 ;
      RECT 5.845 2.190 6.005 3.310 ;
      RECT 5.845 1.800 6.005 3.310 ;
      RECT 6.355 2.190 6.515 3.310 ;
      RECT 6.355 2.190 6.515 3.780 ;
      RECT 4.825 2.190 4.985 3.310 ;
      RECT 4.825 1.800 4.985 3.310 ;
      RECT 5.335 2.190 5.495 3.310 ;
      RECT 5.335 2.190 5.495 3.780 ;
      RECT 3.805 2.190 3.965 3.310 ;
      RECT 3.805 2.190 3.965 3.780 ;
      RECT 4.315 2.190 4.475 3.310 ;
      RECT 4.280 2.800 4.510 3.200 ;
      RECT 0.235 2.190 0.395 3.310 ;
      RECT 0.235 2.190 0.395 3.780 ;
      RECT 0.745 2.190 0.905 3.310 ;
      RECT 0.745 1.800 0.905 3.310 ;
      RECT 0.235 1.800 1.095 2.010 ;
      RECT 4.315 1.320 4.980 1.530 ;
      RECT 1.185 1.320 4.135 1.530 ;
      RECT 5.160 1.320 6.145 1.530 ;
      RECT 6.185 1.800 6.625 2.010 ;
      RECT 0.575 1.320 1.005 1.530 ;
      RECT 2.105 1.800 6.005 2.010 ;
    LAYER Metal2 ;
      RECT 0.205 0.510 5.560 0.710 ;
      RECT 2.720 2.900 4.040 3.100 ;
      RECT 5.770 0.510 6.580 0.710 ;
      RECT 4.250 2.900 6.100 3.100 ;
      RECT 5.900 0.510 6.100 3.100 ;
      RECT 1.190 2.900 2.510 3.100 ;
      RECT 2.540 0.920 2.740 2.690 ;
  END
END gsl_ebufn_4

MACRO gsl_segpu
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gsl_segpu 0 0 ;
  SIZE 9.120 BY 3.780 ;
  SYMMETRY X Y ;
  SITE GslSite ;
  PIN EN_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.020 0.920 3.220 2.690 ;
    END
  END EN_B
  PIN PAD
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.300 0.920 8.500 2.690 ;
    END
  END PAD
  PIN VDDX
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.700 9.120 3.300 ;
    END
  END VDDX
  PIN VSSX
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.310 9.120 0.910 ;
    END
  END VSSX
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 9.120 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 9.120 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.360 2.190 1.520 3.310 ;
      RECT 1.360 1.320 1.520 3.310 ;
      RECT 1.870 2.190 2.030 3.310 ;
      RECT 1.835 2.800 2.065 3.200 ;
      RECT 0.340 2.190 0.500 3.310 ;
      RECT 0.340 1.320 0.500 3.310 ;
      RECT 0.850 2.190 1.010 3.310 ;
      RECT 0.815 2.800 1.045 3.200 ;
      RECT 1.870 2.190 2.030 3.310 ;
      RECT 1.835 2.800 2.065 3.200 ;
      RECT 2.380 2.190 2.540 3.310 ;
      RECT 2.380 1.320 2.540 3.310 ;
      RECT 0.850 2.190 1.010 3.310 ;
      RECT 0.815 2.800 1.045 3.200 ;
      RECT 1.360 2.190 1.520 3.310 ;
      RECT 1.360 1.320 1.520 3.310 ;
      RECT 2.380 2.190 2.540 3.310 ;
      RECT 2.380 1.320 2.540 3.310 ;
      RECT 2.890 2.190 3.050 3.310 ;
      RECT 2.855 2.800 3.085 3.200 ;
      RECT 2.720 1.800 3.265 2.010 ;
      RECT 0.340 1.320 2.540 1.530 ;
      RECT 8.255 1.320 8.685 1.530 ;
      RECT 3.480 0.400 3.780 1.360 ;
      RECT 8.330 0.400 8.630 1.360 ;
    LAYER Metal2 ;
      RECT 0.785 2.900 3.115 3.100 ;
      RECT 2.060 0.510 3.775 0.710 ;
      RECT 2.060 0.510 2.260 2.690 ;
  END
END gsl_segpu

MACRO gsl_segpd
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gsl_segpd 0 0 ;
  SIZE 8.160 BY 3.780 ;
  SYMMETRY X Y ;
  SITE GslSite ;
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 0.920 1.780 2.690 ;
    END
  END EN
  PIN PAD
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.860 0.920 7.060 2.690 ;
    END
  END PAD
  PIN VDDX
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.700 8.160 3.300 ;
    END
  END VDDX
  PIN VSSX
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.310 8.160 0.910 ;
    END
  END VSSX
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 8.160 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 8.160 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.200 0.400 1.360 1.140 ;
      RECT 1.165 0.410 1.395 0.810 ;
      RECT 1.710 0.400 1.870 1.140 ;
      RECT 1.710 0.400 1.870 1.530 ;
      RECT 1.675 0.410 1.905 0.810 ;
      RECT 0.180 0.400 0.340 1.140 ;
      RECT 0.145 0.410 0.375 0.810 ;
      RECT 0.690 0.400 0.850 1.140 ;
      RECT 0.690 0.400 0.850 1.530 ;
      RECT 0.690 0.400 0.850 1.140 ;
      RECT 0.690 0.400 0.850 1.530 ;
      RECT 1.200 0.400 1.360 1.140 ;
      RECT 1.165 0.410 1.395 0.810 ;
      RECT 1.395 1.800 1.825 2.010 ;
      RECT 0.690 1.320 2.885 1.530 ;
      RECT 6.815 1.320 7.455 1.530 ;
      RECT 2.535 0.400 2.835 1.360 ;
      RECT 7.225 0.400 7.525 1.360 ;
    LAYER Metal2 ;
      RECT 0.115 0.510 1.425 0.710 ;
      RECT 1.645 0.510 2.365 0.710 ;
  END
END gsl_segpd

END LIBRARY
