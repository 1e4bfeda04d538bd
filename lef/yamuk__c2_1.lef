VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO yamuk__c2_1
    CLASS CORE ;
    FOREIGN yamuk__c2_1 ;
    ORIGIN 0.000 0.000 ;
    SIZE 3.220 BY 5.440 ;
    SYMMETRY X Y ;
    SITE yamuk_double ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.495000 ;
        PORT
            LAYER li1 ;
                RECT 0.175 4.165 0.775 4.365 ;
                RECT 0.175 4.165 0.345 4.335 ;
                RECT 0.605 4.165 0.775 4.335 ;
                RECT 1.035 4.165 1.205 4.335 ;
                RECT 1.555 4.165 1.725 4.335 ;
                RECT 0.175 4.165 1.725 4.335 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.495000 ;
        PORT
            LAYER li1 ;
                RECT 0.605 1.075 1.070 1.275 ;
                RECT 0.605 1.105 0.775 1.955 ;
        END
    END B
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 3.220 0.240 ;
                RECT 0.000 5.200 3.220 5.680 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.000 0.000 3.220 1.305 ;
                RECT 0.000 4.135 3.220 5.440 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.190 1.305 3.410 4.135 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 3.220 2.960 ;
        END
    END VPWR
    PIN Q
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.985 0.255 2.155 0.905 ;
                RECT 1.985 2.965 2.155 3.975 ;
                RECT 2.445 1.075 3.045 1.275 ;
                RECT 1.985 0.365 2.155 0.875 ;
                RECT 1.985 1.445 2.155 3.995 ;
                RECT 2.445 1.105 2.615 1.275 ;
                RECT 2.875 1.105 3.045 1.275 ;
        END
    END Q
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 3.220 0.085 ;
            RECT 0.000 5.355 3.220 5.525 ;
            RECT 0.175 0.255 0.345 0.905 ;
            RECT 1.035 -0.085 1.205 0.905 ;
            RECT 1.555 -0.085 1.725 0.905 ;
            RECT 0.175 1.465 0.345 2.475 ;
            RECT 1.035 1.465 1.205 2.720 ;
            RECT 2.445 1.465 2.615 2.475 ;
            RECT 2.875 1.465 3.045 2.475 ;
            RECT 0.175 2.720 0.345 3.975 ;
            RECT 0.605 2.965 0.775 3.975 ;
            RECT 1.035 2.720 1.205 3.975 ;
            RECT 1.555 2.720 1.725 3.975 ;
            RECT 0.175 4.535 0.345 5.525 ;
            RECT 0.605 4.535 0.775 5.185 ;
            RECT 1.035 4.535 1.205 5.525 ;
            RECT 2.445 4.535 2.615 5.185 ;
            RECT 2.875 4.535 3.045 5.185 ;
            RECT 0.175 2.720 0.345 2.890 ;
            RECT 1.035 2.635 1.205 2.805 ;
            RECT 1.555 2.720 1.725 2.890 ;
            RECT 1.555 1.075 2.020 1.275 ;
            RECT 0.175 0.365 0.345 2.295 ;
            RECT 1.555 1.105 1.725 2.295 ;
            RECT 2.445 1.445 2.615 5.075 ;
            RECT 0.605 4.565 0.775 5.075 ;
            RECT 2.875 4.565 3.045 5.075 ;
            RECT 0.605 3.145 0.775 3.995 ;
            RECT 2.875 1.445 3.045 3.995 ;
        LAYER met1 ;
            RECT 0.115 2.095 0.405 2.325 ;
            RECT 1.495 2.095 1.785 2.325 ;
            RECT 2.385 2.095 2.675 2.325 ;
            RECT 0.190 2.140 2.600 2.280 ;
            RECT 2.000 0.720 2.140 1.600 ;
            RECT 2.460 1.120 2.600 1.600 ;
            RECT 2.890 1.120 3.030 1.600 ;
            RECT 1.925 0.675 2.215 0.905 ;
            RECT 1.925 1.415 2.215 1.645 ;
            RECT 2.385 1.075 2.675 1.305 ;
            RECT 2.815 1.075 3.105 1.305 ;
            RECT 2.000 1.460 3.030 1.600 ;
            RECT 0.545 4.535 0.835 4.765 ;
            RECT 2.815 4.535 3.105 4.765 ;
            RECT 0.620 4.580 3.030 4.720 ;
            RECT 0.545 3.795 0.835 4.025 ;
            RECT 2.815 3.795 3.105 4.025 ;
            RECT 0.620 3.840 3.030 3.980 ;
    END
END yamuk__c2_1
END LIBRARY

