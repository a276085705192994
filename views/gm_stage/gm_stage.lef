VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gm_stage
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN gm_stage 0 0 ;
  SIZE 19.650 BY 21.440 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 20.640 0.980 21.440 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.000 0.980 0.800 ;
    END
  END VSS
  PIN GP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 0.150 8.640 0.750 8.930 ;
    END
  END GP
  PIN GN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 0.150 7.510 0.750 7.800 ;
    END
  END GN
  PIN VCP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 0.150 14.975 0.750 15.265 ;
    END
  END VCP
  PIN VCN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 0.150 3.675 0.750 3.965 ;
    END
  END VCN
  PIN OUT
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 0.890 7.970 1.390 8.470 ;
    END
  END OUT
  OBS
    LAYER li1 ;
      RECT 0.300 1.065 0.470 3.435 ;
      RECT 0.920 1.065 1.090 3.435 ;
      RECT 1.710 1.065 1.880 3.435 ;
      RECT 2.500 1.065 2.670 3.435 ;
      RECT 3.290 1.065 3.460 3.435 ;
      RECT 4.080 1.065 4.250 3.435 ;
      RECT 4.700 1.065 4.870 3.435 ;
      RECT 0.520 3.735 3.935 3.905 ;
      RECT 0.300 4.900 0.470 7.270 ;
      RECT 0.920 4.900 1.090 7.270 ;
      RECT 1.710 4.900 1.880 7.270 ;
      RECT 2.500 4.900 2.670 7.270 ;
      RECT 3.290 4.900 3.460 7.270 ;
      RECT 4.080 4.900 4.250 7.270 ;
      RECT 4.700 4.900 4.870 7.270 ;
      RECT 0.520 7.570 3.935 7.740 ;
      RECT 0.300 9.230 0.470 13.980 ;
      RECT 0.920 9.230 1.090 13.980 ;
      RECT 1.710 9.230 1.880 13.980 ;
      RECT 2.500 9.230 2.670 13.980 ;
      RECT 3.290 9.230 3.460 13.980 ;
      RECT 4.080 9.230 4.250 13.980 ;
      RECT 4.870 9.230 5.040 13.980 ;
      RECT 5.660 9.230 5.830 13.980 ;
      RECT 6.280 9.230 6.450 13.980 ;
      RECT 0.520 8.700 5.515 8.870 ;
      RECT 0.300 15.565 0.470 20.315 ;
      RECT 0.920 15.565 1.090 20.315 ;
      RECT 1.710 15.565 1.880 20.315 ;
      RECT 2.500 15.565 2.670 20.315 ;
      RECT 3.290 15.565 3.460 20.315 ;
      RECT 4.080 15.565 4.250 20.315 ;
      RECT 4.870 15.565 5.040 20.315 ;
      RECT 5.660 15.565 5.830 20.315 ;
      RECT 6.280 15.565 6.450 20.315 ;
      RECT 0.520 15.035 5.515 15.205 ;
      RECT 0.320 0.315 6.430 0.485 ;
      RECT 0.320 20.955 6.430 21.125 ;
    LAYER met1 ;
      RECT 0.255 0.800 0.515 3.475 ;
      RECT 0.890 0.800 1.120 3.475 ;
      RECT 1.680 1.025 1.910 4.135 ;
      RECT 2.470 0.800 2.700 3.475 ;
      RECT 3.260 1.025 3.490 4.135 ;
      RECT 4.050 0.800 4.280 3.475 ;
      RECT 4.655 0.800 4.915 3.475 ;
      RECT 0.150 3.675 0.750 3.965 ;
      RECT 0.255 4.860 0.515 7.310 ;
      RECT 0.890 4.635 1.120 7.310 ;
      RECT 1.680 4.860 1.910 7.970 ;
      RECT 2.470 4.635 2.700 7.310 ;
      RECT 3.260 4.860 3.490 7.970 ;
      RECT 4.050 4.635 4.280 7.310 ;
      RECT 4.655 4.860 4.915 7.310 ;
      RECT 0.150 7.510 0.750 7.800 ;
      RECT 0.255 9.300 0.515 13.910 ;
      RECT 0.890 9.300 1.120 14.305 ;
      RECT 1.680 8.470 1.910 13.910 ;
      RECT 2.470 9.300 2.700 14.305 ;
      RECT 3.260 8.470 3.490 13.910 ;
      RECT 4.050 9.300 4.280 14.305 ;
      RECT 4.840 8.470 5.070 13.910 ;
      RECT 5.630 9.300 5.860 14.305 ;
      RECT 6.235 9.300 6.495 13.910 ;
      RECT 0.150 8.640 0.750 8.930 ;
      RECT 0.255 15.635 0.515 20.640 ;
      RECT 0.890 15.635 1.120 20.640 ;
      RECT 1.680 14.805 1.910 20.245 ;
      RECT 2.470 15.635 2.700 20.640 ;
      RECT 3.260 14.805 3.490 20.245 ;
      RECT 4.050 15.635 4.280 20.640 ;
      RECT 4.840 14.805 5.070 20.245 ;
      RECT 5.630 15.635 5.860 20.640 ;
      RECT 6.235 15.635 6.495 20.640 ;
      RECT 0.150 14.975 0.750 15.265 ;
      RECT 0.350 0.285 6.400 0.515 ;
      RECT 0.350 20.925 6.400 21.155 ;
      RECT 9.370 0.000 19.650 0.800 ;
      RECT 7.170 7.970 7.970 8.470 ;
      RECT 0.180 0.000 19.650 0.800 ;
      RECT 0.890 4.135 4.280 4.635 ;
      RECT 0.890 7.970 7.970 8.470 ;
      RECT 0.890 14.305 5.860 14.805 ;
      RECT 0.180 20.640 6.570 21.440 ;
    LAYER met2 ;
      RECT 0.255 0.000 0.515 7.310 ;
      RECT 4.655 0.000 4.915 7.310 ;
      RECT 0.255 9.300 0.515 21.440 ;
      RECT 6.235 9.300 6.495 21.440 ;
      RECT 9.370 0.000 19.650 0.800 ;
      RECT 7.170 7.970 7.970 8.470 ;
    LAYER met3 ;
      RECT 9.370 0.000 19.650 11.180 ;
      RECT 9.370 0.000 19.650 0.800 ;
      RECT 7.170 7.970 7.970 8.470 ;
    LAYER met4 ;
      RECT 9.510 1.040 19.510 11.040 ;
      RECT 7.170 7.970 7.970 8.470 ;
      RECT 7.170 7.970 10.510 8.470 ;
  END
END gm_stage
END LIBRARY
