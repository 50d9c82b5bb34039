VERSION 5.8 ;
DESIGN healm_seq ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 50000 50000 ) ;
NETS 3 ;
    - CLK ( PIN CLK ) ( _1_ A ) ( \flop CLK ) + USE CLOCK
      + ROUTED met2 ( 25070 340 0 ) ( * 8670 )
      NEW met1 ( 25070 8670 ) ( 25530 * ) ;
    - n1 ( _1_ Y ) ( _2_ A ) + USE SIGNAL
      + ROUTED met1 ( 25070 8670 ) ( 25530 * ) ;
    - spare ( _3_ Y ) + USE SIGNAL ;
END NETS
END DESIGN
