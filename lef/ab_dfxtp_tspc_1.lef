VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ab_dfxtp_tspc_1
    CLASS CORE  ;
    FOREIGN ab_dfxtp_tspc_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 8.160 BY 3.330 ;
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
                RECT 7.710 0.300 7.880 3.055 ;
        END
    END Q
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.245 8.160 0.245 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 3.085 8.160 3.575 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 8.160 0.085 ;
            RECT 0.620 0.085 0.790 0.970 ;
            RECT 6.260 0.085 6.430 0.630 ;
            RECT 7.215 0.085 7.385 0.970 ;
            RECT 0.180 0.300 0.350 0.970 ;
            RECT 1.280 0.300 1.460 3.055 ;
            RECT 2.540 0.300 2.710 1.750 ;
            RECT 3.385 0.300 3.555 0.640 ;
            RECT 3.890 0.300 4.070 1.210 ;
            RECT 4.510 0.300 4.680 1.010 ;
            RECT 5.170 0.300 5.340 3.055 ;
            RECT 5.630 0.300 5.800 1.010 ;
            RECT 6.720 0.300 6.890 1.010 ;
            RECT 4.825 1.130 4.995 1.210 ;
            RECT 1.900 1.210 2.350 1.380 ;
            RECT 3.890 1.210 4.995 1.380 ;
            RECT 6.640 1.210 7.090 1.380 ;
            RECT 3.890 1.380 4.070 2.020 ;
            RECT 4.825 1.380 4.995 1.460 ;
            RECT 3.545 1.500 3.715 1.580 ;
            RECT 7.370 1.500 7.540 1.580 ;
            RECT 3.345 1.580 3.715 1.750 ;
            RECT 4.245 1.580 4.695 1.750 ;
            RECT 5.865 1.580 6.195 1.750 ;
            RECT 7.170 1.580 7.540 1.750 ;
            RECT 3.545 1.750 3.715 1.830 ;
            RECT 5.945 1.750 6.115 2.120 ;
            RECT 7.370 1.750 7.540 1.830 ;
            RECT 2.560 2.020 4.070 2.190 ;
            RECT 0.180 2.045 0.350 3.245 ;
            RECT 7.205 2.045 7.375 3.245 ;
            RECT 2.560 2.190 2.730 3.055 ;
            RECT 3.890 2.190 4.070 3.055 ;
            RECT 6.270 2.690 6.440 3.055 ;
            RECT 2.100 2.725 2.270 3.245 ;
            RECT 4.510 2.725 4.680 3.245 ;
            RECT 5.630 2.725 5.800 3.245 ;
            RECT 0.000 3.245 8.160 3.415 ;
        LAYER met1 ;
            RECT 0.120 0.440 3.615 0.670 ;
            RECT 4.450 0.810 6.950 1.040 ;
            RECT 0.510 1.180 7.150 1.410 ;
            RECT 1.225 1.550 3.575 1.780 ;
            RECT 4.465 1.550 7.400 1.780 ;
            RECT 5.885 1.920 7.940 2.150 ;
            RECT 5.110 2.660 6.500 2.890 ;
    END
END ab_dfxtp_tspc_1
END LIBRARY

