# written by kelbit.layout.build from the design point; make views copies it into lef/
VERSION 5.8 ;
SITE kelbit_col
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.020 BY 3.720 ;
END kelbit_col
END LIBRARY
