DESIGN pump_ctrl ;
PINS 3 ;
    - clk + NET clk + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + PLACED ( 39600 12240 ) W ;
    - pclk + NET pclk + DIRECTION OUTPUT + USE SIGNAL
END DESIGN
