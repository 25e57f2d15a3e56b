VERSION 5.7 ;

UNITS
  CAPACITANCE PICOFARADS 1 ;
  RESISTANCE OHMS 1 ;
  DATABASE MICRONS 1000 ;
END UNITS

LAYER met3
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  WIDTH 0.3 ;
  SPACING 0.3 ;
  CAPACITANCE CPERSQDIST 12E-6 ;
  EDGECAPACITANCE 40E-6 ;
END met3

END LIBRARY
