VERSION 5.7 ;

LAYER met2
  TYPE ROUTING ;
  WIDTH 0.14 ;
  SPACING 0.14 ;
  RESISTANCE RPERSQ 0.125 ;
  CAPACITANCE CPERSQDIST 16E-6 ;
END met2

LAYER met3
  TYPE ROUTING ;
  WIDTH 0.4 ;              # a wider line than the kit's
  # SPACING 0.3 ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.5
     WIDTH 3 0.6 ;
  CAPACITANCE CPERSQDIST 10E-6 ;
  RESISTANCE RPERSQ 0.05 ;
END met3

END LIBRARY
