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
            LAYER met1 ;
                RECT 0.510 1.180 7.500 1.410 ;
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
                RECT 8.060 0.300 8.230 3.055 ;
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
            RECT 6.610 0.085 6.780 0.630 ;
            RECT 7.565 0.085 7.735 0.970 ;
            RECT 0.180 0.300 0.350 0.970 ;
            RECT 1.280 0.300 1.450 3.055 ;
            RECT 1.810 0.300 1.980 0.970 ;
            RECT 2.790 0.300 2.960 1.750 ;
            RECT 3.435 0.300 3.605 0.640 ;
            RECT 3.940 0.300 4.120 1.210 ;
            RECT 4.860 0.300 5.030 1.010 ;
            RECT 5.520 0.300 5.690 3.055 ;
            RECT 5.980 0.300 6.150 1.010 ;
            RECT 7.070 0.300 7.240 1.010 ;
            RECT 5.155 1.130 5.325 1.210 ;
            RECT 0.290 1.210 0.740 1.380 ;
            RECT 2.110 1.210 2.560 1.380 ;
            RECT 3.940 1.210 5.325 1.380 ;
            RECT 6.990 1.210 7.440 1.380 ;
            RECT 3.940 1.380 4.120 2.020 ;
            RECT 5.155 1.380 5.325 1.460 ;
            RECT 3.595 1.500 3.765 1.580 ;
            RECT 7.720 1.500 7.890 1.580 ;
            RECT 3.395 1.580 3.765 1.750 ;
            RECT 4.445 1.580 4.895 1.750 ;
            RECT 6.215 1.580 6.545 1.750 ;
            RECT 7.520 1.580 7.890 1.750 ;
            RECT 3.595 1.750 3.765 1.830 ;
            RECT 6.295 1.750 6.465 2.120 ;
            RECT 7.720 1.750 7.890 1.830 ;
            RECT 2.810 2.020 4.120 2.190 ;
            RECT 0.180 2.045 0.350 3.245 ;
            RECT 7.555 2.045 7.725 3.245 ;
            RECT 2.810 2.190 2.980 3.055 ;
            RECT 3.940 2.190 4.120 3.055 ;
            RECT 6.620 2.690 6.790 3.055 ;
            RECT 2.250 2.725 2.420 3.245 ;
            RECT 4.860 2.725 5.030 3.245 ;
            RECT 5.980 2.725 6.150 3.245 ;
            RECT 0.000 3.245 8.640 3.415 ;
        LAYER met1 ;
            RECT 0.120 0.440 3.665 0.670 ;
            RECT 4.800 0.810 7.300 1.040 ;
            RECT 1.220 1.550 3.625 1.780 ;
            RECT 4.665 1.550 7.750 1.780 ;
            RECT 6.235 1.920 8.290 2.150 ;
            RECT 5.460 2.660 6.850 2.890 ;
    END
END ab_dfxtp_tspc_1
END LIBRARY

