VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ab_pgen_1
    CLASS CORE  ;
    FOREIGN ab_pgen_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 7.680 BY 3.330 ;
    SYMMETRY X Y ;
    SITE unit ;
    PIN CLK
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.540 1.580 0.870 1.750 ;
        END
    END CLK
    PIN P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.090 2.725 4.260 3.055 ;
                RECT 4.970 0.300 5.140 3.055 ;
                RECT 4.090 1.580 5.140 1.750 ;
        END
    END P
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.245 7.680 0.245 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 3.085 7.680 3.575 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 7.680 0.085 ;
            RECT 0.620 0.085 0.790 0.970 ;
            RECT 1.570 0.085 1.740 0.630 ;
            RECT 3.080 0.085 3.250 0.630 ;
            RECT 3.850 0.085 4.020 0.970 ;
            RECT 4.530 0.085 4.700 0.970 ;
            RECT 5.410 0.085 5.580 0.630 ;
            RECT 0.180 0.300 0.350 1.210 ;
            RECT 1.060 0.300 1.230 1.210 ;
            RECT 2.080 0.300 2.250 1.130 ;
            RECT 2.620 0.300 2.790 3.055 ;
            RECT 5.930 0.300 6.100 1.010 ;
            RECT 6.370 0.300 6.540 1.210 ;
            RECT 6.810 0.300 6.980 1.010 ;
            RECT 7.250 0.300 7.420 1.210 ;
            RECT 2.080 1.130 2.450 1.460 ;
            RECT 0.180 1.210 1.230 1.380 ;
            RECT 5.320 1.210 7.420 1.380 ;
            RECT 0.180 1.380 0.350 1.750 ;
            RECT 1.060 1.380 1.230 1.580 ;
            RECT 6.370 1.380 6.540 3.055 ;
            RECT 2.080 1.460 2.250 3.055 ;
            RECT 1.740 1.500 1.910 1.580 ;
            RECT 1.060 1.580 1.910 1.750 ;
            RECT 5.740 1.580 6.190 1.750 ;
            RECT 1.060 1.750 1.230 3.055 ;
            RECT 1.740 1.750 1.910 1.830 ;
            RECT 4.090 1.750 4.260 2.725 ;
            RECT 4.530 2.045 4.700 3.245 ;
            RECT 5.670 2.045 5.840 3.245 ;
            RECT 6.810 2.045 6.980 3.245 ;
            RECT 1.570 2.725 1.740 3.245 ;
            RECT 3.090 2.725 3.260 3.245 ;
            RECT 3.570 2.725 3.740 3.245 ;
            RECT 0.000 3.245 7.680 3.415 ;
        LAYER met1 ;
            RECT 0.120 0.810 7.040 1.040 ;
            RECT 5.680 1.550 5.970 1.780 ;
            RECT 5.710 1.780 5.940 2.290 ;
            RECT 2.560 2.290 5.970 2.520 ;
    END
END ab_pgen_1
END LIBRARY

