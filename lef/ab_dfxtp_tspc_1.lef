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
                RECT 0.200 1.210 0.650 1.380 ;
        END
    END CLK
    PIN D
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.910 1.580 1.240 1.750 ;
        END
    END D
    PIN Q
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 7.970 0.330 8.140 3.005 ;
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
            RECT 0.620 0.085 0.790 1.000 ;
            RECT 4.970 0.085 5.140 0.660 ;
            RECT 7.530 0.085 7.700 0.660 ;
            RECT 0.180 0.330 0.350 1.010 ;
            RECT 1.420 0.330 1.590 2.120 ;
            RECT 2.730 0.330 2.900 1.010 ;
            RECT 3.480 0.330 3.650 2.490 ;
            RECT 4.270 0.330 4.440 1.010 ;
            RECT 6.300 0.330 6.470 3.005 ;
            RECT 6.760 0.330 6.930 1.010 ;
            RECT 4.530 1.210 4.980 1.380 ;
            RECT 5.555 1.210 6.005 1.380 ;
            RECT 6.650 1.210 6.980 1.380 ;
            RECT 6.730 1.380 6.900 2.490 ;
            RECT 1.985 1.580 2.315 1.750 ;
            RECT 3.855 1.580 4.305 1.750 ;
            RECT 7.300 1.580 7.750 1.750 ;
            RECT 2.065 1.750 2.235 2.490 ;
            RECT 0.180 1.950 0.350 3.005 ;
            RECT 2.770 1.950 3.220 2.120 ;
            RECT 7.530 1.995 7.700 3.245 ;
            RECT 4.270 2.320 4.440 3.005 ;
            RECT 1.440 2.675 1.610 3.245 ;
            RECT 3.480 2.675 3.650 3.245 ;
            RECT 4.970 2.675 5.140 3.245 ;
            RECT 0.000 3.245 8.640 3.415 ;
        LAYER met1 ;
            RECT 0.120 0.810 2.960 1.040 ;
            RECT 4.210 0.810 6.990 1.040 ;
            RECT 0.140 1.180 4.760 1.410 ;
            RECT 5.775 1.180 8.200 1.410 ;
            RECT 4.075 1.550 7.530 1.780 ;
            RECT 0.120 1.920 3.000 2.150 ;
            RECT 2.005 2.290 6.960 2.520 ;
    END
END ab_dfxtp_tspc_1
END LIBRARY

