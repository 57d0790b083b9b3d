VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ab_dfxtp_tspc_1
    CLASS CORE  ;
    FOREIGN ab_dfxtp_tspc_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 9.120 BY 3.330 ;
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
                RECT 8.470 0.330 8.640 3.005 ;
        END
    END Q
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.245 9.120 0.245 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 3.085 9.120 3.575 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 9.120 0.085 ;
            RECT 0.620 0.085 0.790 1.000 ;
            RECT 5.470 0.085 5.640 0.660 ;
            RECT 8.030 0.085 8.200 0.660 ;
            RECT 0.180 0.330 0.350 1.010 ;
            RECT 1.420 0.330 1.590 2.120 ;
            RECT 2.730 0.330 2.900 1.010 ;
            RECT 3.480 0.330 3.650 2.490 ;
            RECT 4.770 0.330 4.940 1.010 ;
            RECT 6.800 0.330 6.970 3.005 ;
            RECT 7.260 0.330 7.430 1.010 ;
            RECT 5.030 1.210 5.480 1.380 ;
            RECT 6.055 1.210 6.505 1.380 ;
            RECT 7.150 1.210 7.480 1.380 ;
            RECT 7.230 1.380 7.400 2.490 ;
            RECT 1.985 1.580 2.315 1.750 ;
            RECT 4.045 1.580 4.495 1.750 ;
            RECT 7.800 1.580 8.250 1.750 ;
            RECT 2.065 1.750 2.235 2.490 ;
            RECT 0.180 1.950 0.350 3.005 ;
            RECT 2.770 1.950 3.220 2.120 ;
            RECT 8.030 1.995 8.200 3.245 ;
            RECT 4.770 2.320 4.940 3.005 ;
            RECT 1.440 2.675 1.610 3.245 ;
            RECT 3.480 2.675 3.650 3.245 ;
            RECT 5.470 2.675 5.640 3.245 ;
            RECT 0.000 3.245 9.120 3.415 ;
        LAYER met1 ;
            RECT 0.120 0.810 2.960 1.040 ;
            RECT 4.710 0.810 7.490 1.040 ;
            RECT 0.140 1.180 5.260 1.410 ;
            RECT 6.275 1.180 8.700 1.410 ;
            RECT 4.265 1.550 8.030 1.780 ;
            RECT 0.120 1.920 3.000 2.150 ;
            RECT 2.005 2.290 7.460 2.520 ;
    END
END ab_dfxtp_tspc_1
END LIBRARY

