VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gm_stage
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN gm_stage 0 0 ;
  SIZE 19.685 BY 21.460 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.215 20.640 1.015 21.440 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.215 0.000 1.015 0.800 ;
    END
  END VSS
  PIN GP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 0.185 8.640 0.785 8.930 ;
    END
  END GP
  PIN GN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 0.185 7.510 0.785 7.800 ;
    END
  END GN
  PIN VCP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 0.185 14.975 0.785 15.265 ;
    END
  END VCP
  PIN VCN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 0.185 3.675 0.785 3.965 ;
    END
  END VCN
  PIN OUT
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 0.925 7.970 1.425 8.470 ;
    END
  END OUT
  OBS
    LAYER li1 ;
      RECT 0.335 1.065 0.505 3.435 ;
      RECT 0.955 1.065 1.125 3.435 ;
      RECT 1.745 1.065 1.915 3.435 ;
      RECT 2.535 1.065 2.705 3.435 ;
      RECT 3.325 1.065 3.495 3.435 ;
      RECT 4.115 1.065 4.285 3.435 ;
      RECT 4.735 1.065 4.905 3.435 ;
      RECT 0.555 3.735 3.970 3.905 ;
      RECT 0.335 4.900 0.505 7.270 ;
      RECT 0.955 4.900 1.125 7.270 ;
      RECT 1.745 4.900 1.915 7.270 ;
      RECT 2.535 4.900 2.705 7.270 ;
      RECT 3.325 4.900 3.495 7.270 ;
      RECT 4.115 4.900 4.285 7.270 ;
      RECT 4.735 4.900 4.905 7.270 ;
      RECT 0.555 7.570 3.970 7.740 ;
      RECT 0.335 9.230 0.505 13.980 ;
      RECT 0.955 9.230 1.125 13.980 ;
      RECT 1.745 9.230 1.915 13.980 ;
      RECT 2.535 9.230 2.705 13.980 ;
      RECT 3.325 9.230 3.495 13.980 ;
      RECT 4.115 9.230 4.285 13.980 ;
      RECT 4.905 9.230 5.075 13.980 ;
      RECT 5.695 9.230 5.865 13.980 ;
      RECT 6.315 9.230 6.485 13.980 ;
      RECT 0.555 8.700 5.550 8.870 ;
      RECT 0.335 15.565 0.505 20.315 ;
      RECT 0.955 15.565 1.125 20.315 ;
      RECT 1.745 15.565 1.915 20.315 ;
      RECT 2.535 15.565 2.705 20.315 ;
      RECT 3.325 15.565 3.495 20.315 ;
      RECT 4.115 15.565 4.285 20.315 ;
      RECT 4.905 15.565 5.075 20.315 ;
      RECT 5.695 15.565 5.865 20.315 ;
      RECT 6.315 15.565 6.485 20.315 ;
      RECT 0.555 15.035 5.550 15.205 ;
      RECT 0.355 0.315 6.465 0.485 ;
      RECT 0.355 20.955 6.465 21.125 ;
    LAYER met1 ;
      RECT 0.290 0.800 0.550 3.475 ;
      RECT 0.925 0.800 1.155 3.475 ;
      RECT 1.715 1.025 1.945 4.135 ;
      RECT 2.505 0.800 2.735 3.475 ;
      RECT 3.295 1.025 3.525 4.135 ;
      RECT 4.085 0.800 4.315 3.475 ;
      RECT 4.690 0.800 4.950 3.475 ;
      RECT 0.185 3.675 0.785 3.965 ;
      RECT 0.290 4.860 0.550 7.310 ;
      RECT 0.925 4.635 1.155 7.310 ;
      RECT 1.715 4.860 1.945 7.970 ;
      RECT 2.505 4.635 2.735 7.310 ;
      RECT 3.295 4.860 3.525 7.970 ;
      RECT 4.085 4.635 4.315 7.310 ;
      RECT 4.690 4.860 4.950 7.310 ;
      RECT 0.185 7.510 0.785 7.800 ;
      RECT 0.290 9.300 0.550 13.910 ;
      RECT 0.925 9.300 1.155 14.305 ;
      RECT 1.715 8.470 1.945 13.910 ;
      RECT 2.505 9.300 2.735 14.305 ;
      RECT 3.295 8.470 3.525 13.910 ;
      RECT 4.085 9.300 4.315 14.305 ;
      RECT 4.875 8.470 5.105 13.910 ;
      RECT 5.665 9.300 5.895 14.305 ;
      RECT 6.270 9.300 6.530 13.910 ;
      RECT 0.185 8.640 0.785 8.930 ;
      RECT 0.290 15.635 0.550 20.640 ;
      RECT 0.925 15.635 1.155 20.640 ;
      RECT 1.715 14.805 1.945 20.245 ;
      RECT 2.505 15.635 2.735 20.640 ;
      RECT 3.295 14.805 3.525 20.245 ;
      RECT 4.085 15.635 4.315 20.640 ;
      RECT 4.875 14.805 5.105 20.245 ;
      RECT 5.665 15.635 5.895 20.640 ;
      RECT 6.270 15.635 6.530 20.640 ;
      RECT 0.185 14.975 0.785 15.265 ;
      RECT 0.385 0.285 6.435 0.515 ;
      RECT 0.385 20.925 6.435 21.155 ;
      RECT 9.405 0.000 19.685 0.800 ;
      RECT 7.205 7.970 8.005 8.470 ;
      RECT 0.215 0.000 19.685 0.800 ;
      RECT 0.925 4.135 4.315 4.635 ;
      RECT 0.925 7.970 8.005 8.470 ;
      RECT 0.925 14.305 5.895 14.805 ;
      RECT 0.215 20.640 6.605 21.440 ;
    LAYER met2 ;
      RECT 0.290 0.000 0.550 7.310 ;
      RECT 4.690 0.000 4.950 7.310 ;
      RECT 0.290 9.300 0.550 21.440 ;
      RECT 6.270 9.300 6.530 21.440 ;
      RECT 9.405 0.000 19.685 0.800 ;
      RECT 7.205 7.970 8.005 8.470 ;
    LAYER met3 ;
      RECT 9.405 0.000 19.685 11.180 ;
      RECT 9.405 0.000 19.685 0.800 ;
      RECT 7.205 7.970 8.005 8.470 ;
    LAYER met4 ;
      RECT 9.545 1.040 19.545 11.040 ;
      RECT 7.205 7.970 8.005 8.470 ;
      RECT 7.205 7.970 10.545 8.470 ;
  END
END gm_stage
END LIBRARY
