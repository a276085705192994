VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gm_stage
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN gm_stage 0 0 ;
  SIZE 18.820 BY 21.440 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.740 20.640 1.540 21.440 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.740 0.000 1.540 0.800 ;
    END
  END VSS
  PIN GP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 0.000 8.640 0.600 8.930 ;
    END
  END GP
  PIN GN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 0.000 7.510 0.600 7.800 ;
    END
  END GN
  PIN VCP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 0.000 14.975 0.600 15.265 ;
    END
  END VCP
  PIN VCN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.675 0.600 3.965 ;
    END
  END VCN
  PIN OUT
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 0.740 7.970 1.240 8.470 ;
    END
  END OUT
  OBS
    LAYER li1 ;
      RECT 0.770 1.065 0.940 3.435 ;
      RECT 1.560 1.065 1.730 3.435 ;
      RECT 2.350 1.065 2.520 3.435 ;
      RECT 3.140 1.065 3.310 3.435 ;
      RECT 3.930 1.065 4.100 3.435 ;
      RECT 0.370 3.735 3.785 3.905 ;
      RECT 0.770 4.900 0.940 7.270 ;
      RECT 1.560 4.900 1.730 7.270 ;
      RECT 2.350 4.900 2.520 7.270 ;
      RECT 3.140 4.900 3.310 7.270 ;
      RECT 3.930 4.900 4.100 7.270 ;
      RECT 0.370 7.570 3.785 7.740 ;
      RECT 0.770 9.230 0.940 13.980 ;
      RECT 1.560 9.230 1.730 13.980 ;
      RECT 2.350 9.230 2.520 13.980 ;
      RECT 3.140 9.230 3.310 13.980 ;
      RECT 3.930 9.230 4.100 13.980 ;
      RECT 4.720 9.230 4.890 13.980 ;
      RECT 5.510 9.230 5.680 13.980 ;
      RECT 0.370 8.700 5.365 8.870 ;
      RECT 0.770 15.565 0.940 20.315 ;
      RECT 1.560 15.565 1.730 20.315 ;
      RECT 2.350 15.565 2.520 20.315 ;
      RECT 3.140 15.565 3.310 20.315 ;
      RECT 3.930 15.565 4.100 20.315 ;
      RECT 4.720 15.565 4.890 20.315 ;
      RECT 5.510 15.565 5.680 20.315 ;
      RECT 0.370 15.035 5.365 15.205 ;
      RECT 0.850 0.315 5.600 0.485 ;
      RECT 0.850 20.955 5.600 21.125 ;
    LAYER met1 ;
      RECT 0.740 0.800 0.970 3.475 ;
      RECT 1.530 1.025 1.760 4.135 ;
      RECT 2.320 0.800 2.550 3.475 ;
      RECT 3.110 1.025 3.340 4.135 ;
      RECT 3.900 0.800 4.130 3.475 ;
      RECT 0.000 3.675 0.600 3.965 ;
      RECT 0.740 4.635 0.970 7.310 ;
      RECT 1.530 4.860 1.760 7.970 ;
      RECT 2.320 4.635 2.550 7.310 ;
      RECT 3.110 4.860 3.340 7.970 ;
      RECT 3.900 4.635 4.130 7.310 ;
      RECT 0.000 7.510 0.600 7.800 ;
      RECT 0.740 9.300 0.970 14.305 ;
      RECT 1.530 8.470 1.760 13.910 ;
      RECT 2.320 9.300 2.550 14.305 ;
      RECT 3.110 8.470 3.340 13.910 ;
      RECT 3.900 9.300 4.130 14.305 ;
      RECT 4.690 8.470 4.920 13.910 ;
      RECT 5.480 9.300 5.710 14.305 ;
      RECT 0.000 8.640 0.600 8.930 ;
      RECT 0.740 15.635 0.970 20.640 ;
      RECT 1.530 14.805 1.760 20.245 ;
      RECT 2.320 15.635 2.550 20.640 ;
      RECT 3.110 14.805 3.340 20.245 ;
      RECT 3.900 15.635 4.130 20.640 ;
      RECT 4.690 14.805 4.920 20.245 ;
      RECT 5.480 15.635 5.710 20.640 ;
      RECT 0.000 14.975 0.600 15.265 ;
      RECT 0.920 0.285 5.530 0.515 ;
      RECT 0.920 20.925 5.530 21.155 ;
      RECT 8.540 0.000 18.820 0.800 ;
      RECT 6.340 7.970 7.140 8.470 ;
      RECT 0.740 0.000 18.820 0.800 ;
      RECT 0.740 4.135 4.130 4.635 ;
      RECT 0.740 7.970 7.140 8.470 ;
      RECT 0.740 14.305 5.710 14.805 ;
      RECT 0.740 20.640 5.710 21.440 ;
    LAYER met2 ;
      RECT 8.540 0.000 18.820 0.800 ;
      RECT 6.340 7.970 7.140 8.470 ;
    LAYER met3 ;
      RECT 8.540 0.000 18.820 11.180 ;
      RECT 8.540 0.000 18.820 0.800 ;
      RECT 6.340 7.970 7.140 8.470 ;
    LAYER met4 ;
      RECT 8.680 1.040 18.680 11.040 ;
      RECT 6.340 7.970 7.140 8.470 ;
      RECT 6.340 7.970 9.680 8.470 ;
  END
END gm_stage
END LIBRARY
