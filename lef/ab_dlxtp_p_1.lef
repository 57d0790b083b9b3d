VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ab_dlxtp_p_1
    CLASS CORE  ;
    FOREIGN ab_dlxtp_p_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 5.280 BY 3.330 ;
    SYMMETRY X Y ;
    SITE unit ;
    PIN D
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.845 1.210 4.175 1.380 ;
                RECT 3.925 0.470 4.095 1.295 ;
        END
    END D
    PIN GATE
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.810 1.210 3.140 1.380 ;
        END
    END GATE
    PIN Q
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.800 0.300 4.970 3.055 ;
        END
    END Q
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.245 5.280 0.245 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 3.085 5.280 3.575 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 5.280 0.085 ;
            RECT 0.690 0.085 0.860 0.630 ;
            RECT 3.445 0.085 3.615 1.830 ;
            RECT 4.360 0.085 4.530 0.970 ;
            RECT 0.180 0.300 0.350 3.055 ;
            RECT 2.070 0.300 2.240 1.580 ;
            RECT 2.530 0.300 2.700 0.640 ;
            RECT 3.050 0.300 3.220 1.010 ;
            RECT 1.205 1.210 1.655 1.380 ;
            RECT 0.520 1.500 0.690 1.580 ;
            RECT 2.410 1.500 2.580 1.580 ;
            RECT 4.460 1.500 4.630 1.580 ;
            RECT 0.520 1.580 2.240 1.750 ;
            RECT 2.410 1.580 2.780 1.750 ;
            RECT 3.840 1.580 4.010 3.055 ;
            RECT 4.260 1.580 4.630 1.750 ;
            RECT 0.520 1.750 0.690 1.830 ;
            RECT 2.070 1.750 2.240 3.055 ;
            RECT 2.410 1.750 2.580 1.830 ;
            RECT 4.460 1.750 4.630 1.830 ;
            RECT 4.360 2.045 4.530 3.245 ;
            RECT 0.690 2.725 0.860 3.245 ;
            RECT 2.790 2.725 2.960 3.245 ;
            RECT 0.000 3.245 5.280 3.415 ;
        LAYER met1 ;
            RECT 2.470 0.440 4.155 0.670 ;
            RECT 2.990 0.810 3.280 1.040 ;
            RECT 3.020 1.040 3.250 1.550 ;
            RECT 1.145 1.180 1.435 1.410 ;
            RECT 1.175 1.410 1.405 1.920 ;
            RECT 4.230 1.520 4.460 1.920 ;
            RECT 2.550 1.550 4.070 1.780 ;
            RECT 0.120 1.920 4.490 2.150 ;
    END
END ab_dlxtp_p_1
END LIBRARY

