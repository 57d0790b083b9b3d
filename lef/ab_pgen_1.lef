VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ab_pgen_1
    CLASS CORE  ;
    FOREIGN ab_pgen_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 6.240 BY 3.330 ;
    SYMMETRY X Y ;
    SITE unit ;
    PIN CLK
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.370 1.500 0.540 1.830 ;
        END
    END CLK
    PIN P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.780 0.300 3.950 3.055 ;
        END
    END P
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.245 6.240 0.245 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 3.085 6.240 3.575 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 6.240 0.085 ;
            RECT 0.225 0.085 0.395 0.970 ;
            RECT 1.220 0.085 1.390 0.630 ;
            RECT 2.730 0.085 2.900 0.630 ;
            RECT 3.340 0.085 3.510 0.970 ;
            RECT 4.220 0.085 4.390 0.630 ;
            RECT 0.710 0.300 0.880 1.580 ;
            RECT 1.730 0.300 1.900 1.130 ;
            RECT 2.270 0.300 2.440 3.055 ;
            RECT 4.740 0.300 4.910 1.010 ;
            RECT 5.180 0.300 5.350 1.210 ;
            RECT 5.620 0.300 5.790 1.010 ;
            RECT 1.730 1.130 2.100 1.460 ;
            RECT 4.130 1.210 5.350 1.380 ;
            RECT 5.180 1.380 5.350 3.055 ;
            RECT 1.730 1.460 1.900 3.055 ;
            RECT 1.390 1.500 1.560 1.580 ;
            RECT 0.710 1.580 1.560 1.750 ;
            RECT 4.550 1.580 5.000 1.750 ;
            RECT 0.710 1.750 0.880 3.055 ;
            RECT 1.390 1.750 1.560 1.830 ;
            RECT 4.480 2.045 4.650 3.245 ;
            RECT 1.220 2.725 1.390 3.245 ;
            RECT 2.740 2.725 2.910 3.245 ;
            RECT 3.330 2.725 3.500 3.245 ;
            RECT 0.000 3.245 6.240 3.415 ;
        LAYER met1 ;
            RECT 0.650 0.810 5.850 1.040 ;
            RECT 4.490 1.550 4.780 1.780 ;
            RECT 4.520 1.780 4.750 2.290 ;
            RECT 2.210 2.290 4.780 2.520 ;
    END
END ab_pgen_1
END LIBRARY

