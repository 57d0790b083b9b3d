VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ab_dfxtp_tspc_1
    CLASS CORE  ;
    FOREIGN ab_dfxtp_tspc_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 8.640 BY 3.330 ;
    SYMMETRY X Y ;
    SITE unit ;
    PIN CLK
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.290 1.210 0.740 1.380 ;
        END
    END CLK
    PIN D
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.770 1.580 1.100 1.750 ;
        END
    END D
    PIN Q
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 7.960 0.300 8.130 3.055 ;
        END
    END Q
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.245 8.640 0.245 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 3.085 8.640 3.575 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 8.640 0.085 ;
            RECT 0.620 0.085 0.790 0.970 ;
            RECT 2.250 0.085 2.420 0.970 ;
            RECT 6.510 0.085 6.680 0.630 ;
            RECT 7.465 0.085 7.635 0.970 ;
            RECT 0.180 0.300 0.350 0.970 ;
            RECT 1.280 0.300 1.450 3.055 ;
            RECT 1.810 0.300 1.980 0.970 ;
            RECT 2.790 0.300 2.960 1.750 ;
            RECT 3.635 0.300 3.805 0.640 ;
            RECT 4.140 0.300 4.320 1.210 ;
            RECT 4.760 0.300 4.930 1.010 ;
            RECT 5.420 0.300 5.590 3.055 ;
            RECT 5.880 0.300 6.050 1.010 ;
            RECT 6.970 0.300 7.140 1.010 ;
            RECT 5.075 1.130 5.245 1.210 ;
            RECT 2.110 1.210 2.560 1.380 ;
            RECT 4.140 1.210 5.245 1.380 ;
            RECT 6.890 1.210 7.340 1.380 ;
            RECT 4.140 1.380 4.320 2.020 ;
            RECT 5.075 1.380 5.245 1.460 ;
            RECT 3.795 1.500 3.965 1.580 ;
            RECT 7.620 1.500 7.790 1.580 ;
            RECT 3.595 1.580 3.965 1.750 ;
            RECT 4.495 1.580 4.945 1.750 ;
            RECT 6.115 1.580 6.445 1.750 ;
            RECT 7.420 1.580 7.790 1.750 ;
            RECT 3.795 1.750 3.965 1.830 ;
            RECT 6.195 1.750 6.365 2.120 ;
            RECT 7.620 1.750 7.790 1.830 ;
            RECT 2.810 2.020 4.320 2.190 ;
            RECT 0.180 2.045 0.350 3.245 ;
            RECT 7.455 2.045 7.625 3.245 ;
            RECT 2.810 2.190 2.980 3.055 ;
            RECT 4.140 2.190 4.320 3.055 ;
            RECT 6.520 2.690 6.690 3.055 ;
            RECT 2.250 2.725 2.420 3.245 ;
            RECT 4.760 2.725 4.930 3.245 ;
            RECT 5.880 2.725 6.050 3.245 ;
            RECT 0.000 3.245 8.640 3.415 ;
        LAYER met1 ;
            RECT 0.120 0.440 3.865 0.670 ;
            RECT 4.700 0.810 7.200 1.040 ;
            RECT 0.510 1.180 7.400 1.410 ;
            RECT 1.220 1.550 3.825 1.780 ;
            RECT 4.715 1.550 7.650 1.780 ;
            RECT 6.135 1.920 8.190 2.150 ;
            RECT 5.360 2.660 6.750 2.890 ;
    END
END ab_dfxtp_tspc_1
END LIBRARY

