VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ab_dlxtp_p_1
    CLASS CORE  ;
    FOREIGN ab_dlxtp_p_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 5.760 BY 3.330 ;
    SYMMETRY X Y ;
    SITE unit ;
    PIN D
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.345 1.210 4.675 1.380 ;
                RECT 4.425 0.470 4.595 1.295 ;
        END
    END D
    PIN GATE
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.310 1.210 3.640 1.380 ;
        END
    END GATE
    PIN Q
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 5.360 0.300 5.530 3.055 ;
        END
    END Q
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.245 5.760 0.245 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 3.085 5.760 3.575 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 5.760 0.085 ;
            RECT 0.690 0.085 0.860 0.630 ;
            RECT 3.945 0.085 4.115 1.830 ;
            RECT 4.920 0.085 5.090 0.970 ;
            RECT 0.180 0.300 0.350 3.055 ;
            RECT 2.570 0.300 2.740 1.580 ;
            RECT 3.030 0.300 3.200 0.640 ;
            RECT 3.550 0.300 3.720 1.010 ;
            RECT 1.455 1.210 1.905 1.380 ;
            RECT 0.520 1.500 0.690 1.580 ;
            RECT 2.910 1.500 3.080 1.580 ;
            RECT 5.020 1.500 5.190 1.580 ;
            RECT 0.520 1.580 2.740 1.750 ;
            RECT 2.910 1.580 3.280 1.750 ;
            RECT 4.370 1.580 4.540 3.055 ;
            RECT 4.820 1.580 5.190 1.750 ;
            RECT 0.520 1.750 0.690 1.830 ;
            RECT 2.570 1.750 2.740 3.055 ;
            RECT 2.910 1.750 3.080 1.830 ;
            RECT 5.020 1.750 5.190 1.830 ;
            RECT 4.920 2.045 5.090 3.245 ;
            RECT 0.690 2.725 0.860 3.245 ;
            RECT 3.290 2.725 3.460 3.245 ;
            RECT 0.000 3.245 5.760 3.415 ;
        LAYER met1 ;
            RECT 2.970 0.440 4.655 0.670 ;
            RECT 3.490 0.810 4.135 1.040 ;
            RECT 3.875 1.040 4.105 1.550 ;
            RECT 1.395 1.180 1.685 1.410 ;
            RECT 1.425 1.410 1.655 1.920 ;
            RECT 4.790 1.520 5.020 1.920 ;
            RECT 3.050 1.550 4.600 1.780 ;
            RECT 0.120 1.920 5.050 2.150 ;
    END
END ab_dlxtp_p_1
END LIBRARY

