VERSION 5.8 ;
DESIGN lescad_seq ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 92150 91280 ) ;
