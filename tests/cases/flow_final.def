VERSION 5.8 ;
DESIGN karis_sequencer ;
UNITS DISTANCE MICRONS 1000 ;
SPECIALNETS 1 ;
    - VDD ( * VPWR ) + USE POWER
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 0 2720 ) ( 69000 2720 ) ;
END SPECIALNETS
NETS 4 ;
    - CLK ( PIN CLK ) ( clkbuf_0_CLK A ) + USE CLOCK
      + ROUTED met3 ( 460 52020 0 ) ( 1380 * )
      NEW met4 ( 1380 39780 ) ( * 52020 ) ;
    - LANE[0] ( PIN LANE[0] ) ( output3 X ) + USE SIGNAL ;
    - _031_ ( _212_ Y ) ( _188_ A )
      ( _190_ B ) + USE SIGNAL
      + ROUTED met1 ( 28290 9350 ) ( 29670 * )
      NEW met1 ( 29670 9350 ) M1M2_PR ;
    - spare ( _300_ X ) + USE SIGNAL ;
END NETS
END DESIGN
