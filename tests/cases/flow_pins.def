VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN pump_ctrl ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 40000 ) ;
PINS 4 ;
    - clk + NET clk + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + PLACED ( 39600 12240 ) W ;
    - pclk + NET pclk + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + PLACED ( 39600 20400 ) W ;
    - vdd + NET vdd + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER met5 ( -14490 -800 ) ( 14490 800 )
        + FIXED ( 20010 8800 ) N ;
    - vss + NET vss + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER met5 ( -14490 -800 ) ( 14490 800 )
        + FIXED ( 20010 15600 ) N ;
END PINS
END DESIGN
