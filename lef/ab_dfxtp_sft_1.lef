VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ab_dfxtp_sft_1
    CLASS CORE  ;
    FOREIGN ab_dfxtp_sft_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 12.960 BY 3.330 ;
    SYMMETRY X Y ;
    SITE unit ;
    PIN CLK
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.310 1.180 4.150 1.410 ;
        END
    END CLK
    PIN D
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 7.730 1.210 8.060 1.380 ;
                RECT 7.810 0.470 7.980 1.295 ;
        END
    END D
    PIN Q
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 12.210 0.300 12.380 3.055 ;
        END
    END Q
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.245 12.960 0.245 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 3.085 12.960 3.575 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 12.960 0.085 ;
            RECT 0.180 0.085 0.350 0.630 ;
            RECT 1.320 0.085 1.490 0.630 ;
            RECT 2.280 0.085 2.450 0.630 ;
            RECT 3.240 0.085 3.410 0.630 ;
            RECT 4.870 0.085 5.040 0.630 ;
            RECT 7.215 0.085 7.385 1.830 ;
            RECT 8.500 0.085 8.670 0.630 ;
            RECT 10.810 0.085 10.980 0.630 ;
            RECT 11.770 0.085 11.940 0.630 ;
            RECT 0.800 0.300 0.970 1.580 ;
            RECT 1.760 0.300 1.930 1.580 ;
            RECT 2.720 0.300 2.890 1.580 ;
            RECT 4.350 0.300 4.520 1.580 ;
            RECT 5.310 0.300 5.480 1.210 ;
            RECT 5.830 0.300 6.000 0.640 ;
            RECT 6.270 0.300 6.440 1.580 ;
            RECT 6.820 0.300 6.990 1.500 ;
            RECT 10.290 0.300 10.460 1.580 ;
            RECT 11.250 0.300 11.420 1.210 ;
            RECT 0.370 1.130 0.540 1.460 ;
            RECT 8.500 1.130 8.670 1.460 ;
            RECT 11.770 1.130 11.940 1.210 ;
            RECT 3.840 1.210 4.170 1.380 ;
            RECT 5.310 1.210 5.820 1.380 ;
            RECT 11.250 1.210 11.940 1.380 ;
            RECT 5.310 1.380 5.480 3.055 ;
            RECT 11.250 1.380 11.420 3.055 ;
            RECT 11.770 1.380 11.940 1.460 ;
            RECT 1.320 1.500 1.490 1.580 ;
            RECT 2.280 1.500 2.450 1.580 ;
            RECT 3.240 1.500 3.410 1.580 ;
            RECT 4.870 1.500 5.040 1.580 ;
            RECT 6.620 1.500 6.990 1.750 ;
            RECT 10.810 1.500 10.980 1.580 ;
            RECT 0.800 1.580 1.490 1.750 ;
            RECT 1.760 1.580 2.450 1.750 ;
            RECT 2.720 1.580 3.410 1.750 ;
            RECT 3.680 1.580 5.040 1.750 ;
            RECT 5.830 1.580 6.440 1.750 ;
            RECT 7.610 1.580 7.780 3.055 ;
            RECT 10.290 1.580 10.980 1.750 ;
            RECT 0.800 1.750 0.970 3.055 ;
            RECT 1.320 1.750 1.490 1.830 ;
            RECT 1.760 1.750 1.930 3.055 ;
            RECT 2.280 1.750 2.450 1.830 ;
            RECT 2.720 1.750 2.890 3.055 ;
            RECT 3.240 1.750 3.410 1.830 ;
            RECT 3.680 1.750 3.850 3.055 ;
            RECT 4.870 1.750 5.040 1.830 ;
            RECT 5.830 1.750 6.000 3.055 ;
            RECT 6.620 1.750 6.905 1.830 ;
            RECT 10.290 1.750 10.460 3.055 ;
            RECT 10.810 1.750 10.980 1.830 ;
            RECT 0.180 2.725 0.350 3.245 ;
            RECT 1.320 2.725 1.490 3.245 ;
            RECT 2.280 2.725 2.450 3.245 ;
            RECT 3.240 2.725 3.410 3.245 ;
            RECT 4.610 2.725 4.780 3.245 ;
            RECT 6.270 2.725 6.440 3.245 ;
            RECT 8.500 2.725 8.670 3.245 ;
            RECT 10.810 2.725 10.980 3.245 ;
            RECT 11.770 2.725 11.940 3.245 ;
            RECT 0.000 3.245 12.960 3.415 ;
        LAYER met1 ;
            RECT 5.770 0.440 8.040 0.670 ;
            RECT 8.440 1.180 11.480 1.410 ;
            RECT 6.760 1.550 7.840 1.780 ;
            RECT 5.770 1.920 10.520 2.150 ;
    END
END ab_dfxtp_sft_1
END LIBRARY

