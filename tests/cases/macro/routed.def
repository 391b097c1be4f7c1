VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 10000 ) ;
COMPONENTS 5 ;
    - delay/_1_ cell_and + PLACED ( 1000 1000 ) N ;
    - delay/line\[0\].element cell_delay + PLACED ( 3000 1000 ) N ;
    - delay/_2_ cell_and + PLACED ( 6000 1000 ) N ;
    - top_inv cell_inv + PLACED ( 9000 1000 ) N ;
    - FILLER_0_1 cell_fill + SOURCE DIST + PLACED ( 12000 1000 ) N ;
END COMPONENTS
PINS 5 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + PLACED ( 400 5000 ) N ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER met4 ( -800 -4000 ) ( 800 4000 )
        + FIXED ( 5000 5000 ) N ;
    - VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER met4 ( -800 -4000 ) ( 800 4000 )
        + FIXED ( 15000 5000 ) N ;
    - Y[0] + NET Y[0] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + PLACED ( 19600 3000 ) N ;
    - Y[1] + NET Y[1] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + PLACED ( 19600 7000 ) N ;
END PINS
SPECIALNETS 2 ;
    - VDD ( PIN VDD ) ( * VPWR ) ( * VPB ) + USE POWER ;
    - VSS ( PIN VSS ) ( * VGND ) ( * VNB ) + USE GROUND ;
END SPECIALNETS
NETS 5 ;
    - A ( PIN A ) ( delay/_1_ A ) ( top_inv A ) + USE SIGNAL
      + ROUTED met3 ( 400 5000 ) ( 1200 * )
      NEW met2 ( 1200 5000 ) ( * 1500 ) ;
    - Y[0] ( PIN Y[0] ) ( top_inv Y ) + USE SIGNAL ;
    - Y[1] ( PIN Y[1] ) ( delay/_2_ X ) + USE SIGNAL ;
    - delay/line\[0\].out ( delay/line\[0\].element X ) ( delay/_2_ A ) + USE SIGNAL ;
    - delay/line\[0\].tap ( delay/_1_ X ) ( delay/line\[0\].element A ) + USE SIGNAL
      + ROUTED met1 ( 1500 1200 ) ( 3100 * ) ;
END NETS
END DESIGN
