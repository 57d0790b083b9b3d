VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ab_pgen_1
    CLASS CORE  ;
    FOREIGN ab_pgen_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 8.160 BY 3.330 ;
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
                RECT 4.190 2.725 4.360 3.055 ;
                RECT 5.070 0.300 5.240 3.055 ;
                RECT 4.190 1.580 5.240 1.750 ;
        END
    END P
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
            RECT 1.570 0.085 1.740 0.630 ;
            RECT 3.080 0.085 3.250 0.630 ;
            RECT 3.950 0.085 4.120 0.970 ;
            RECT 4.630 0.085 4.800 0.970 ;
            RECT 5.510 0.085 5.680 0.630 ;
            RECT 0.180 0.300 0.350 1.210 ;
            RECT 1.060 0.300 1.230 1.210 ;
            RECT 2.080 0.300 2.250 1.130 ;
            RECT 2.620 0.300 2.790 3.055 ;
            RECT 6.030 0.300 6.200 1.010 ;
            RECT 6.470 0.300 6.640 1.210 ;
            RECT 6.910 0.300 7.080 1.010 ;
            RECT 7.350 0.300 7.520 1.210 ;
            RECT 2.080 1.130 2.450 1.460 ;
            RECT 0.180 1.210 1.230 1.380 ;
            RECT 5.420 1.210 7.520 1.380 ;
            RECT 0.180 1.380 0.350 1.750 ;
            RECT 1.060 1.380 1.230 1.580 ;
            RECT 6.470 1.380 6.640 3.055 ;
            RECT 2.080 1.460 2.250 3.055 ;
            RECT 1.740 1.500 1.910 1.580 ;
            RECT 1.060 1.580 1.910 1.750 ;
            RECT 5.840 1.580 6.290 1.750 ;
            RECT 1.060 1.750 1.230 3.055 ;
            RECT 1.740 1.750 1.910 1.830 ;
            RECT 4.190 1.750 4.360 2.725 ;
            RECT 4.630 2.045 4.800 3.245 ;
            RECT 5.770 2.045 5.940 3.245 ;
            RECT 6.910 2.045 7.080 3.245 ;
            RECT 1.570 2.725 1.740 3.245 ;
            RECT 3.090 2.725 3.260 3.245 ;
            RECT 3.670 2.725 3.840 3.245 ;
            RECT 0.000 3.245 8.160 3.415 ;
        LAYER met1 ;
            RECT 0.120 0.810 7.140 1.040 ;
            RECT 5.780 1.550 6.070 1.780 ;
            RECT 5.810 1.780 6.040 2.290 ;
            RECT 2.560 2.290 6.070 2.520 ;
    END
END ab_pgen_1
END LIBRARY

