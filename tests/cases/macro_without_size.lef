VERSION 5.7 ;

MACRO sized_cell
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
END sized_cell

MACRO unsized_cell
  CLASS CORE ;
  ORIGIN 0 0 ;
END unsized_cell

END LIBRARY
