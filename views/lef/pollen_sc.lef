VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE pollen_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.330 ;
END pollen_site


MACRO pollen_sc__buf_4
  CLASS CORE ;
  FOREIGN pollen_sc__buf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 3.330 ;
  SYMMETRY X Y ;
  SITE pollen_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.565 0.325 1.850 ;
        RECT 0.515 1.565 0.685 1.645 ;
        RECT 0.155 1.395 0.685 1.565 ;
        RECT 0.155 1.130 0.325 1.395 ;
        RECT 0.515 1.315 0.685 1.395 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.089000 ;
    PORT
      LAYER li1 ;
        RECT 1.915 1.850 2.085 3.040 ;
        RECT 2.875 1.850 3.045 3.040 ;
        RECT 1.915 1.130 3.045 1.850 ;
        RECT 1.915 0.290 2.085 1.130 ;
        RECT 2.875 0.290 3.045 1.130 ;
    END
  END X
  PIN VGND
    DIRECTION INPUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.395 0.085 0.565 0.960 ;
        RECT 1.435 0.085 1.605 0.960 ;
        RECT 2.395 0.085 2.565 0.960 ;
        RECT 3.355 0.085 3.525 0.960 ;
        RECT 0.000 -0.085 3.840 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INPUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 3.840 3.415 ;
        RECT 0.395 2.020 0.565 3.245 ;
        RECT 1.435 2.020 1.605 3.245 ;
        RECT 2.395 2.020 2.565 3.245 ;
        RECT 3.355 2.020 3.525 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 3.840 3.570 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INPUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INPUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 4.030 3.520 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.875 1.645 1.045 3.040 ;
        RECT 0.875 1.315 1.345 1.645 ;
        RECT 0.875 0.290 1.045 1.315 ;
  END
END pollen_sc__buf_4

MACRO pollen_sc__dand2_1
  CLASS CORE ;
  FOREIGN pollen_sc__dand2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 3.330 ;
  SYMMETRY X Y ;
  SITE pollen_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.187500 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.840 0.805 1.390 ;
    END
  END CLK
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 1.115 0.840 1.285 1.390 ;
    END
  END B
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.840 1.765 1.390 ;
    END
  END A
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 3.035 0.840 3.205 1.390 ;
    END
  END SLEEP
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.090000 ;
    ANTENNADIFFAREA 0.781000 ;
    PORT
      LAYER li1 ;
        RECT 3.995 2.070 4.165 3.070 ;
        RECT 1.035 1.900 4.165 2.070 ;
        RECT 3.995 0.290 4.165 1.900 ;
    END
  END X
  PIN VGND
    DIRECTION INPUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.395 0.085 0.565 0.610 ;
        RECT 3.275 0.085 3.445 0.610 ;
        RECT 0.000 -0.085 4.800 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 4.800 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INPUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 4.800 3.415 ;
        RECT 0.395 2.390 0.565 3.245 ;
        RECT 1.355 2.390 1.525 3.245 ;
        RECT 3.035 2.360 3.205 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 4.800 3.570 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INPUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INPUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 4.990 3.520 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.875 2.395 1.045 3.065 ;
        RECT 3.515 1.060 3.685 1.390 ;
        RECT 1.835 0.280 2.005 0.640 ;
        RECT 2.795 0.280 2.965 0.640 ;
      LAYER met1 ;
        RECT 0.845 2.770 1.075 2.845 ;
        RECT 0.845 2.630 2.470 2.770 ;
        RECT 0.845 2.555 1.075 2.630 ;
        RECT 2.330 1.295 2.470 2.630 ;
        RECT 3.485 1.295 3.715 1.370 ;
        RECT 2.330 1.155 3.715 1.295 ;
        RECT 1.775 0.625 2.065 0.670 ;
        RECT 2.330 0.625 2.470 1.155 ;
        RECT 3.485 1.080 3.715 1.155 ;
        RECT 2.735 0.625 3.025 0.670 ;
        RECT 1.775 0.485 3.025 0.625 ;
        RECT 1.775 0.440 2.065 0.485 ;
        RECT 2.735 0.440 3.025 0.485 ;
  END
END pollen_sc__dand2_1

MACRO pollen_sc__dand4_1
  CLASS CORE ;
  FOREIGN pollen_sc__dand4_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 3.330 ;
  SYMMETRY X Y ;
  SITE pollen_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.187500 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.840 0.805 1.390 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 1.115 0.840 1.285 1.390 ;
    END
  END D
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.840 1.765 1.390 ;
    END
  END C
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 2.075 0.840 2.245 1.390 ;
    END
  END B
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 2.555 0.840 2.725 1.390 ;
    END
  END A
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 3.995 0.840 4.165 1.390 ;
    END
  END SLEEP
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.090000 ;
    ANTENNADIFFAREA 0.781000 ;
    PORT
      LAYER li1 ;
        RECT 4.955 2.070 5.125 3.070 ;
        RECT 1.035 1.900 5.125 2.070 ;
        RECT 4.955 0.290 5.125 1.900 ;
    END
  END X
  PIN VGND
    DIRECTION INPUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.395 0.085 0.565 0.610 ;
        RECT 4.235 0.085 4.405 0.610 ;
        RECT 0.000 -0.085 5.760 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 5.760 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INPUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 5.760 3.415 ;
        RECT 0.395 2.390 0.565 3.245 ;
        RECT 1.355 2.390 1.525 3.245 ;
        RECT 3.995 2.360 4.165 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 5.760 3.570 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INPUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INPUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 5.950 3.520 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.875 2.395 1.045 3.065 ;
        RECT 4.475 1.060 4.645 1.390 ;
        RECT 2.795 0.280 2.965 0.640 ;
        RECT 3.755 0.280 3.925 0.640 ;
      LAYER met1 ;
        RECT 0.845 2.770 1.075 2.845 ;
        RECT 0.845 2.630 3.430 2.770 ;
        RECT 0.845 2.555 1.075 2.630 ;
        RECT 3.290 1.295 3.430 2.630 ;
        RECT 4.445 1.295 4.675 1.370 ;
        RECT 3.290 1.155 4.675 1.295 ;
        RECT 2.735 0.625 3.025 0.670 ;
        RECT 3.290 0.625 3.430 1.155 ;
        RECT 4.445 1.080 4.675 1.155 ;
        RECT 3.695 0.625 3.985 0.670 ;
        RECT 2.735 0.485 3.985 0.625 ;
        RECT 2.735 0.440 3.025 0.485 ;
        RECT 3.695 0.440 3.985 0.485 ;
  END
END pollen_sc__dand4_1

MACRO pollen_sc__dand4_1_dvt
  CLASS CORE ;
  FOREIGN pollen_sc__dand4_1_dvt ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.280 BY 3.330 ;
  SYMMETRY X Y ;
  SITE pollen_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.187500 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.840 0.805 1.390 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 1.115 0.840 1.285 1.390 ;
    END
  END D
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.840 1.765 1.390 ;
    END
  END C
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 2.075 0.840 2.245 1.390 ;
    END
  END B
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 2.555 0.840 2.725 1.390 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.090000 ;
    ANTENNADIFFAREA 0.781000 ;
    PORT
      LAYER li1 ;
        RECT 4.475 2.070 4.645 3.070 ;
        RECT 1.035 1.900 4.645 2.070 ;
        RECT 4.475 0.290 4.645 1.900 ;
    END
  END X
  PIN VGND
    DIRECTION INPUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.395 0.085 0.565 0.610 ;
        RECT 3.755 0.085 3.925 0.610 ;
        RECT 0.000 -0.085 5.280 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 5.280 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INPUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 5.280 3.415 ;
        RECT 0.395 2.390 0.565 3.245 ;
        RECT 1.355 2.390 1.525 3.245 ;
        RECT 3.515 2.360 3.685 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 5.280 3.570 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INPUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INPUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 5.470 3.520 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.875 2.395 1.045 3.065 ;
        RECT 3.995 1.060 4.165 1.390 ;
        RECT 2.795 0.280 2.965 0.640 ;
      LAYER met1 ;
        RECT 0.845 2.770 1.075 2.845 ;
        RECT 0.845 2.630 3.430 2.770 ;
        RECT 0.845 2.555 1.075 2.630 ;
        RECT 3.290 1.295 3.430 2.630 ;
        RECT 3.965 1.295 4.195 1.370 ;
        RECT 3.290 1.155 4.195 1.295 ;
        RECT 2.735 0.625 3.025 0.670 ;
        RECT 3.290 0.625 3.430 1.155 ;
        RECT 3.965 1.080 4.195 1.155 ;
        RECT 2.735 0.485 3.430 0.625 ;
        RECT 2.735 0.440 3.025 0.485 ;
  END
END pollen_sc__dand4_1_dvt

MACRO pollen_sc__dand4_1_lvt
  CLASS CORE ;
  FOREIGN pollen_sc__dand4_1_lvt ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.280 BY 3.330 ;
  SYMMETRY X Y ;
  SITE pollen_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.307500 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.840 0.805 1.390 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 1.115 0.840 1.285 1.390 ;
    END
  END D
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.840 1.765 1.390 ;
    END
  END C
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 2.075 0.840 2.245 1.390 ;
    END
  END B
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 2.555 0.840 2.725 1.390 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.210000 ;
    ANTENNADIFFAREA 0.681000 ;
    PORT
      LAYER li1 ;
        RECT 4.475 2.070 4.645 3.070 ;
        RECT 1.185 1.900 4.645 2.070 ;
        RECT 4.475 0.290 4.645 1.900 ;
    END
  END X
  PIN VGND
    DIRECTION INPUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.395 0.085 0.565 0.610 ;
        RECT 3.755 0.085 3.925 0.610 ;
        RECT 0.000 -0.085 5.280 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 5.280 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INPUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 5.280 3.415 ;
        RECT 0.320 2.390 0.490 3.245 ;
        RECT 1.580 2.390 1.750 3.245 ;
        RECT 3.515 2.360 3.685 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 5.280 3.570 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INPUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INPUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 5.470 3.520 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.950 2.395 1.120 3.065 ;
        RECT 3.995 1.060 4.165 1.390 ;
        RECT 2.795 0.280 2.965 0.640 ;
      LAYER met1 ;
        RECT 0.920 2.770 1.150 2.845 ;
        RECT 0.920 2.630 3.430 2.770 ;
        RECT 0.920 2.555 1.150 2.630 ;
        RECT 3.290 1.295 3.430 2.630 ;
        RECT 3.965 1.295 4.195 1.370 ;
        RECT 3.290 1.155 4.195 1.295 ;
        RECT 2.735 0.625 3.025 0.670 ;
        RECT 3.290 0.625 3.430 1.155 ;
        RECT 3.965 1.080 4.195 1.155 ;
        RECT 2.735 0.485 3.430 0.625 ;
        RECT 2.735 0.440 3.025 0.485 ;
  END
END pollen_sc__dand4_1_lvt

MACRO pollen_sc__dao21_1
  CLASS CORE ;
  FOREIGN pollen_sc__dao21_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 3.330 ;
  SYMMETRY X Y ;
  SITE pollen_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.187500 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.840 0.805 1.390 ;
    END
  END CLK
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.840 1.765 1.390 ;
    END
  END B1
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 2.075 0.840 2.245 1.390 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 2.555 0.840 2.725 1.390 ;
    END
  END A2
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 3.995 0.840 4.165 1.390 ;
    END
  END SLEEP
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.090000 ;
    ANTENNADIFFAREA 0.781000 ;
    PORT
      LAYER li1 ;
        RECT 4.955 2.070 5.125 3.070 ;
        RECT 1.035 1.900 5.125 2.070 ;
        RECT 4.955 0.290 5.125 1.900 ;
    END
  END X
  PIN VGND
    DIRECTION INPUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.395 0.085 0.565 0.610 ;
        RECT 4.235 0.085 4.405 0.610 ;
        RECT 0.000 -0.085 5.760 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 5.760 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INPUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 5.760 3.415 ;
        RECT 0.395 2.390 0.565 3.245 ;
        RECT 1.355 2.390 1.525 3.245 ;
        RECT 3.995 2.360 4.165 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 5.760 3.570 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INPUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INPUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 5.950 3.520 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.875 2.395 1.045 3.065 ;
        RECT 1.115 1.560 3.205 1.730 ;
        RECT 1.115 0.290 1.285 1.560 ;
        RECT 1.835 0.280 2.005 0.640 ;
        RECT 3.035 0.290 3.205 1.560 ;
        RECT 4.475 1.060 4.645 1.390 ;
        RECT 3.755 0.280 3.925 0.640 ;
      LAYER met1 ;
        RECT 0.845 2.770 1.075 2.845 ;
        RECT 0.845 2.630 3.550 2.770 ;
        RECT 0.845 2.555 1.075 2.630 ;
        RECT 3.410 1.295 3.550 2.630 ;
        RECT 4.445 1.295 4.675 1.370 ;
        RECT 3.410 1.155 4.675 1.295 ;
        RECT 1.775 0.625 2.065 0.670 ;
        RECT 3.410 0.625 3.550 1.155 ;
        RECT 4.445 1.080 4.675 1.155 ;
        RECT 3.695 0.625 3.985 0.670 ;
        RECT 1.775 0.485 3.985 0.625 ;
        RECT 1.775 0.440 2.065 0.485 ;
        RECT 3.695 0.440 3.985 0.485 ;
  END
END pollen_sc__dao21_1

MACRO pollen_sc__dao21_1_dvt
  CLASS CORE ;
  FOREIGN pollen_sc__dao21_1_dvt ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.280 BY 3.330 ;
  SYMMETRY X Y ;
  SITE pollen_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.187500 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.840 0.805 1.390 ;
    END
  END CLK
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.840 1.765 1.390 ;
    END
  END B1
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 2.075 0.840 2.245 1.390 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 2.555 0.840 2.725 1.390 ;
    END
  END A2
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.090000 ;
    ANTENNADIFFAREA 0.781000 ;
    PORT
      LAYER li1 ;
        RECT 4.475 2.070 4.645 3.070 ;
        RECT 1.035 1.900 4.645 2.070 ;
        RECT 4.475 0.290 4.645 1.900 ;
    END
  END X
  PIN VGND
    DIRECTION INPUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.395 0.085 0.565 0.610 ;
        RECT 3.755 0.085 3.925 0.610 ;
        RECT 0.000 -0.085 5.280 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 5.280 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INPUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 5.280 3.415 ;
        RECT 0.395 2.390 0.565 3.245 ;
        RECT 1.355 2.390 1.525 3.245 ;
        RECT 3.515 2.360 3.685 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 5.280 3.570 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INPUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INPUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 5.470 3.520 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.875 2.395 1.045 3.065 ;
        RECT 1.115 1.560 3.205 1.730 ;
        RECT 1.115 0.290 1.285 1.560 ;
        RECT 1.835 0.280 2.005 0.640 ;
        RECT 3.035 0.290 3.205 1.560 ;
        RECT 3.995 1.060 4.165 1.390 ;
      LAYER met1 ;
        RECT 0.845 2.770 1.075 2.845 ;
        RECT 0.845 2.630 3.550 2.770 ;
        RECT 0.845 2.555 1.075 2.630 ;
        RECT 3.410 1.295 3.550 2.630 ;
        RECT 3.965 1.295 4.195 1.370 ;
        RECT 3.410 1.155 4.195 1.295 ;
        RECT 1.775 0.625 2.065 0.670 ;
        RECT 3.410 0.625 3.550 1.155 ;
        RECT 3.965 1.080 4.195 1.155 ;
        RECT 1.775 0.485 3.550 0.625 ;
        RECT 1.775 0.440 2.065 0.485 ;
  END
END pollen_sc__dao21_1_dvt

MACRO pollen_sc__dao21_1_lvt
  CLASS CORE ;
  FOREIGN pollen_sc__dao21_1_lvt ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.280 BY 3.330 ;
  SYMMETRY X Y ;
  SITE pollen_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.307500 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.840 0.805 1.390 ;
    END
  END CLK
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.840 1.765 1.390 ;
    END
  END B1
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 2.075 0.840 2.245 1.390 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 2.555 0.840 2.725 1.390 ;
    END
  END A2
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.210000 ;
    ANTENNADIFFAREA 0.681000 ;
    PORT
      LAYER li1 ;
        RECT 4.475 2.070 4.645 3.070 ;
        RECT 1.185 1.900 4.645 2.070 ;
        RECT 4.475 0.290 4.645 1.900 ;
    END
  END X
  PIN VGND
    DIRECTION INPUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.395 0.085 0.565 0.610 ;
        RECT 3.755 0.085 3.925 0.610 ;
        RECT 0.000 -0.085 5.280 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 5.280 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INPUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 5.280 3.415 ;
        RECT 0.320 2.390 0.490 3.245 ;
        RECT 1.580 2.390 1.750 3.245 ;
        RECT 3.515 2.360 3.685 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 5.280 3.570 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INPUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INPUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 5.470 3.520 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.950 2.395 1.120 3.065 ;
        RECT 1.115 1.560 3.205 1.730 ;
        RECT 1.115 0.290 1.285 1.560 ;
        RECT 1.835 0.280 2.005 0.640 ;
        RECT 3.035 0.290 3.205 1.560 ;
        RECT 3.995 1.060 4.165 1.390 ;
      LAYER met1 ;
        RECT 0.920 2.770 1.150 2.845 ;
        RECT 0.920 2.630 3.550 2.770 ;
        RECT 0.920 2.555 1.150 2.630 ;
        RECT 3.410 1.295 3.550 2.630 ;
        RECT 3.965 1.295 4.195 1.370 ;
        RECT 3.410 1.155 4.195 1.295 ;
        RECT 1.775 0.625 2.065 0.670 ;
        RECT 3.410 0.625 3.550 1.155 ;
        RECT 3.965 1.080 4.195 1.155 ;
        RECT 1.775 0.485 3.550 0.625 ;
        RECT 1.775 0.440 2.065 0.485 ;
  END
END pollen_sc__dao21_1_lvt

MACRO pollen_sc__dao22_1
  CLASS CORE ;
  FOREIGN pollen_sc__dao22_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 3.330 ;
  SYMMETRY X Y ;
  SITE pollen_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.187500 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.840 0.805 1.390 ;
    END
  END CLK
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.840 1.765 1.390 ;
    END
  END A2
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 2.075 0.840 2.245 1.390 ;
    END
  END A1
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 2.555 0.840 2.725 1.390 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 3.035 0.840 3.205 1.390 ;
    END
  END B2
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 4.475 0.840 4.645 1.390 ;
    END
  END SLEEP
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.090000 ;
    ANTENNADIFFAREA 0.781000 ;
    PORT
      LAYER li1 ;
        RECT 5.435 2.070 5.605 3.070 ;
        RECT 1.035 1.900 5.605 2.070 ;
        RECT 5.435 0.290 5.605 1.900 ;
    END
  END X
  PIN VGND
    DIRECTION INPUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.395 0.085 0.565 0.610 ;
        RECT 4.715 0.085 4.885 0.610 ;
        RECT 0.000 -0.085 6.240 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 6.240 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INPUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 6.240 3.415 ;
        RECT 0.395 2.390 0.565 3.245 ;
        RECT 1.355 2.390 1.525 3.245 ;
        RECT 4.475 2.360 4.645 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 6.240 3.570 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INPUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INPUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 6.430 3.520 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.875 2.395 1.045 3.065 ;
        RECT 1.115 1.560 3.685 1.730 ;
        RECT 1.115 0.290 1.285 1.560 ;
        RECT 2.315 0.280 2.485 0.640 ;
        RECT 3.515 0.290 3.685 1.560 ;
        RECT 4.955 1.060 5.125 1.390 ;
        RECT 4.235 0.280 4.405 0.640 ;
      LAYER met1 ;
        RECT 0.845 2.770 1.075 2.845 ;
        RECT 0.845 2.630 4.030 2.770 ;
        RECT 0.845 2.555 1.075 2.630 ;
        RECT 3.890 1.295 4.030 2.630 ;
        RECT 4.925 1.295 5.155 1.370 ;
        RECT 3.890 1.155 5.155 1.295 ;
        RECT 2.255 0.625 2.545 0.670 ;
        RECT 3.890 0.625 4.030 1.155 ;
        RECT 4.925 1.080 5.155 1.155 ;
        RECT 4.175 0.625 4.465 0.670 ;
        RECT 2.255 0.485 4.465 0.625 ;
        RECT 2.255 0.440 2.545 0.485 ;
        RECT 4.175 0.440 4.465 0.485 ;
  END
END pollen_sc__dao22_1

MACRO pollen_sc__decap_4
  CLASS CORE SPACER ;
  FOREIGN pollen_sc__decap_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE pollen_site ;
  PIN VGND
    DIRECTION INPUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.935 1.745 1.525 1.915 ;
        RECT 0.395 0.085 0.565 0.960 ;
        RECT 1.355 0.085 1.525 1.745 ;
        RECT 0.000 -0.085 1.920 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INPUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 1.920 3.415 ;
        RECT 0.395 1.465 0.565 3.245 ;
        RECT 1.355 2.240 1.525 3.245 ;
        RECT 0.395 1.135 0.610 1.465 ;
      LAYER met1 ;
        RECT 0.000 3.090 1.920 3.570 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INPUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INPUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 2.110 3.520 ;
    END
  END VPB
END pollen_sc__decap_4

MACRO pollen_sc__dor4_1
  CLASS CORE ;
  FOREIGN pollen_sc__dor4_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.720 BY 3.330 ;
  SYMMETRY X Y ;
  SITE pollen_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.187500 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.840 0.805 1.390 ;
    END
  END CLK
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.840 1.765 1.390 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 2.075 0.840 2.245 1.390 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 3.035 0.840 3.205 1.390 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 3.515 0.840 3.685 1.390 ;
    END
  END D
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 4.955 0.840 5.125 1.390 ;
    END
  END SLEEP
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.090000 ;
    ANTENNADIFFAREA 0.781000 ;
    PORT
      LAYER li1 ;
        RECT 5.915 2.070 6.085 3.070 ;
        RECT 1.035 1.900 6.085 2.070 ;
        RECT 5.915 0.290 6.085 1.900 ;
    END
  END X
  PIN VGND
    DIRECTION INPUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.395 0.085 0.565 0.610 ;
        RECT 5.195 0.085 5.365 0.610 ;
        RECT 0.000 -0.085 6.720 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 6.720 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INPUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 6.720 3.415 ;
        RECT 0.395 2.390 0.565 3.245 ;
        RECT 1.355 2.390 1.525 3.245 ;
        RECT 4.955 2.360 5.125 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 6.720 3.570 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INPUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INPUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 6.910 3.520 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.875 2.395 1.045 3.065 ;
        RECT 1.115 1.560 4.165 1.730 ;
        RECT 1.115 0.290 1.285 1.560 ;
        RECT 1.835 0.280 2.005 0.640 ;
        RECT 2.555 0.290 2.725 1.560 ;
        RECT 3.275 0.280 3.445 0.640 ;
        RECT 3.995 0.290 4.165 1.560 ;
        RECT 5.435 1.060 5.605 1.390 ;
        RECT 4.715 0.280 4.885 0.640 ;
      LAYER met1 ;
        RECT 0.845 2.770 1.075 2.845 ;
        RECT 0.845 2.630 4.510 2.770 ;
        RECT 0.845 2.555 1.075 2.630 ;
        RECT 4.370 1.295 4.510 2.630 ;
        RECT 5.405 1.295 5.635 1.370 ;
        RECT 4.370 1.155 5.635 1.295 ;
        RECT 1.775 0.625 2.065 0.670 ;
        RECT 3.215 0.625 3.505 0.670 ;
        RECT 4.370 0.625 4.510 1.155 ;
        RECT 5.405 1.080 5.635 1.155 ;
        RECT 4.655 0.625 4.945 0.670 ;
        RECT 1.775 0.485 4.945 0.625 ;
        RECT 1.775 0.440 2.065 0.485 ;
        RECT 3.215 0.440 3.505 0.485 ;
        RECT 4.655 0.440 4.945 0.485 ;
  END
END pollen_sc__dor4_1

MACRO pollen_sc__fill_1
  CLASS CORE SPACER ;
  FOREIGN pollen_sc__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE pollen_site ;
  PIN VGND
    DIRECTION INPUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.480 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INPUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 0.480 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.090 0.480 3.570 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INPUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INPUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 0.670 3.520 ;
    END
  END VPB
END pollen_sc__fill_1

MACRO pollen_sc__fill_2
  CLASS CORE SPACER ;
  FOREIGN pollen_sc__fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE pollen_site ;
  PIN VGND
    DIRECTION INPUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.960 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INPUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 0.960 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.090 0.960 3.570 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INPUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INPUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 1.150 3.520 ;
    END
  END VPB
END pollen_sc__fill_2

MACRO pollen_sc__inv_1
  CLASS CORE ;
  FOREIGN pollen_sc__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE pollen_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.565 0.325 1.850 ;
        RECT 0.515 1.565 0.685 1.645 ;
        RECT 0.155 1.395 0.685 1.565 ;
        RECT 0.155 1.130 0.325 1.395 ;
        RECT 0.515 1.315 0.685 1.395 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.511500 ;
    PORT
      LAYER li1 ;
        RECT 0.875 1.900 1.045 3.040 ;
        RECT 0.875 1.050 1.285 1.900 ;
        RECT 0.875 0.290 1.045 1.050 ;
    END
  END Y
  PIN VGND
    DIRECTION INPUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.395 0.085 0.565 0.960 ;
        RECT 0.000 -0.085 1.440 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INPUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 1.440 3.415 ;
        RECT 0.395 2.020 0.565 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 1.440 3.570 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INPUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INPUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 1.630 3.520 ;
    END
  END VPB
END pollen_sc__inv_1

MACRO pollen_sc__inv_4
  CLASS CORE ;
  FOREIGN pollen_sc__inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 3.330 ;
  SYMMETRY X Y ;
  SITE pollen_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.990000 ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.565 0.325 1.850 ;
        RECT 0.515 1.565 0.685 1.645 ;
        RECT 0.155 1.395 0.685 1.565 ;
        RECT 0.155 1.130 0.325 1.395 ;
        RECT 0.515 1.315 0.685 1.395 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.089000 ;
    PORT
      LAYER li1 ;
        RECT 0.875 1.850 1.045 3.040 ;
        RECT 1.835 1.850 2.005 3.040 ;
        RECT 0.875 1.130 2.005 1.850 ;
        RECT 0.875 0.290 1.045 1.130 ;
        RECT 1.835 0.290 2.005 1.130 ;
    END
  END Y
  PIN VGND
    DIRECTION INPUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.395 0.085 0.565 0.960 ;
        RECT 1.355 0.085 1.525 0.960 ;
        RECT 2.315 0.085 2.485 0.960 ;
        RECT 0.000 -0.085 2.880 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.880 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INPUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 2.880 3.415 ;
        RECT 0.395 2.020 0.565 3.245 ;
        RECT 1.355 2.020 1.525 3.245 ;
        RECT 2.315 2.020 2.485 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 2.880 3.570 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INPUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INPUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 3.070 3.520 ;
    END
  END VPB
END pollen_sc__inv_4

MACRO pollen_sc__tiehilo_1
  CLASS CORE ;
  FOREIGN pollen_sc__tiehilo_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE pollen_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.310000 ;
    PORT
      LAYER li1 ;
        RECT 1.355 2.490 1.525 3.040 ;
        RECT 1.355 1.950 1.765 2.490 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.201500 ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.840 0.565 1.380 ;
        RECT 0.395 0.290 0.565 0.840 ;
    END
  END LO
  PIN VGND
    DIRECTION INPUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.875 0.085 1.045 0.960 ;
        RECT 0.000 -0.085 1.920 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INPUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 1.920 3.415 ;
        RECT 0.875 2.020 1.045 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 1.920 3.570 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INPUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INPUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 2.110 3.520 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.395 1.795 0.565 3.040 ;
        RECT 0.395 1.625 0.945 1.795 ;
        RECT 1.235 1.145 1.525 1.475 ;
        RECT 1.355 0.290 1.525 1.145 ;
  END
END pollen_sc__tiehilo_1

MACRO pollen_sc__welltap
  CLASS CORE WELLTAP ;
  FOREIGN pollen_sc__welltap ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE pollen_site ;
  PIN VGND
    DIRECTION INPUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.215 0.085 0.385 0.580 ;
        RECT 0.575 0.085 0.745 0.580 ;
        RECT 0.000 -0.085 0.960 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INPUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.550 1.150 3.520 ;
      LAYER li1 ;
        RECT 0.000 3.245 0.960 3.415 ;
        RECT 0.215 2.750 0.385 3.245 ;
        RECT 0.575 2.750 0.745 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 0.960 3.570 ;
    END
  END VPWR
  OBS
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
  END
END pollen_sc__welltap

END LIBRARY
