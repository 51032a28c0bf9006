VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS

MACRO sky130_icary_sc_hsr__canarybank0
  FOREIGN sky130_icary_sc_hsr__canarybank0 0 0 ;
  CLASS BLOCK ;
  SIZE 216.48 BY 9.99 ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  0 3.92 0.8 4.22 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  6.41 0 6.55 0.485 ;
    END
  END D
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  0 6.14 0.8 6.44 ;
    END
  END Q1
  PIN Q2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  0 1.7 0.8 2 ;
    END
  END Q2
  PIN Q3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  71.21 0 71.35 0.485 ;
    END
  END Q3
  PIN Q4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  95.21 0 95.35 0.485 ;
    END
  END Q4
  PIN Q5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  119.21 0 119.35 0.485 ;
    END
  END Q5
  PIN Q6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  143.21 0 143.35 0.485 ;
    END
  END Q6
  PIN Q7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  215.68 1.7 216.48 2 ;
    END
  END Q7
  PIN Q8
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  215.68 3.92 216.48 4.22 ;
    END
  END Q8
  PIN Q9
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  215.68 6.14 216.48 6.44 ;
    END
  END Q9
  PIN SLEEP_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  4.01 0 4.15 0.485 ;
    END
  END SLEEP_B
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT  0 6.46 0.48 6.86 ;
    END
  END VPWR
  PIN KAPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT  0 5.77 0.48 6.17 ;
    END
  END KAPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT  0 3.13 0.48 3.53 ;
    END
  END VGND
  OBS
    LAYER li1 ;
     RECT  0 3.245 216.48 6.745 ;
    LAYER met1 ;
     RECT  0 3.085 3.92 6.905 ;
     RECT  3.92 2.645 6.32 6.905 ;
     RECT  6.32 1.535 6.64 6.905 ;
     RECT  6.64 1.595 29.36 6.905 ;
     RECT  29.36 1.535 29.68 6.905 ;
     RECT  29.68 1.595 50.48 6.905 ;
     RECT  50.48 1.535 50.8 6.905 ;
     RECT  50.8 1.965 72.56 6.905 ;
     RECT  72.56 1.905 74.09 6.905 ;
     RECT  74.09 1.595 98 6.905 ;
     RECT  98 1.535 98.32 6.905 ;
     RECT  98.32 1.595 122 6.905 ;
     RECT  122 1.535 122.09 6.905 ;
     RECT  122.09 1.225 146 6.905 ;
     RECT  146 1.165 146.32 6.905 ;
     RECT  146.32 1.225 170.23 6.905 ;
     RECT  170.23 1.905 170.32 6.905 ;
     RECT  170.32 1.965 190.64 6.905 ;
     RECT  190.64 1.905 190.96 6.905 ;
     RECT  190.96 2.275 195.28 6.905 ;
     RECT  195.28 2.705 215.12 6.905 ;
     RECT  215.12 2.645 215.44 6.905 ;
     RECT  215.44 3.085 216.48 6.905 ;
    LAYER met2 ;
     RECT  143.21 0.37 143.35 1.135 ;
     RECT  4.01 0.37 6.55 1.505 ;
     RECT  95.21 0.37 95.35 1.505 ;
     RECT  119.21 0.37 119.35 1.505 ;
     RECT  50.51 1.505 50.77 1.665 ;
     RECT  71.21 0.37 71.35 1.875 ;
     RECT  168.59 1.505 168.85 1.875 ;
     RECT  71.21 1.875 72.85 2.245 ;
     RECT  95.21 1.505 98.29 2.245 ;
     RECT  143.21 1.135 146.29 2.245 ;
     RECT  168.59 1.875 170.29 2.245 ;
     RECT  190.67 1.875 190.93 2.245 ;
     RECT  4.01 1.505 6.61 2.615 ;
     RECT  29.39 1.505 29.65 2.615 ;
     RECT  168.59 2.245 173.65 2.615 ;
     RECT  3.95 2.615 6.61 3.725 ;
     RECT  26.03 2.615 29.65 3.725 ;
     RECT  71.21 2.245 77.65 3.725 ;
     RECT  95.21 2.245 101.65 3.725 ;
     RECT  119.21 1.505 122.29 3.725 ;
     RECT  143.21 2.245 149.65 3.725 ;
     RECT  1.07 3.725 6.61 3.885 ;
     RECT  24.59 3.725 29.65 3.885 ;
     RECT  24.58 3.885 29.65 4.625 ;
     RECT  1.06 3.885 6.61 4.675 ;
     RECT  23.14 4.625 29.65 4.675 ;
     RECT  47.14 1.665 50.77 4.675 ;
     RECT  71.15 3.725 77.65 4.675 ;
     RECT  95.15 3.725 101.65 4.675 ;
     RECT  119.15 3.725 122.29 4.675 ;
     RECT  143.15 3.725 149.65 4.675 ;
     RECT  167.15 2.615 173.65 4.675 ;
     RECT  190.67 2.245 195.25 4.675 ;
     RECT  215.14 1.665 215.42 4.675 ;
     RECT  1.06 4.675 215.42 5.73 ;
     RECT  0 5.73 216.48 6.21 ;
     RECT  0.07 6.21 0.41 6.275 ;
     RECT  24.07 6.21 24.41 6.275 ;
     RECT  48.07 6.21 48.41 6.275 ;
     RECT  72.07 6.21 72.41 6.275 ;
     RECT  96.07 6.21 96.41 6.275 ;
     RECT  120.07 6.21 120.41 6.275 ;
     RECT  144.07 6.21 144.41 6.275 ;
     RECT  168.07 6.21 168.41 6.275 ;
     RECT  192.07 6.21 192.41 6.275 ;
     RECT  216.07 6.21 216.41 6.275 ;
    LAYER met3 ;
     RECT  0.48 1.7 22.71 6.44 ;
     RECT  22.71 1.7 23.445 4.975 ;
     RECT  23.445 1.7 24.885 4.235 ;
     RECT  24.885 1.7 47.115 2 ;
     RECT  47.115 1.685 47.445 2.015 ;
     RECT  191.115 3.905 191.445 4.235 ;
     RECT  191.445 3.92 215.115 4.22 ;
     RECT  215.115 1.685 215.37 4.975 ;
     RECT  215.37 1.685 215.445 6.44 ;
     RECT  215.445 1.7 216.08 6.44 ;
     RECT  216.08 4.66 216.23 5.7 ;
  END
END sky130_icary_sc_hsr__canarybank0
END LIBRARY
