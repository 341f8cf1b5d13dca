VERSION 5.8 ;
DESIGN karis_sequencer ;
END DESIGN
