# sizes.lef -- macro outlines for the area reader
VERSION 5.7 ;

MACRO nokit_good
  CLASS CORE ;
  SIZE 1.5 BY 2.0 ;
  PIN A
  END A
END nokit_good

MACRO nokit_garbled
  CLASS CORE ;
  SIZE 1.0 X 2.0 ;
END nokit_garbled

MACRO nokit_zero
  CLASS CORE ;
  SIZE 0.0 BY 2.0 ;
END nokit_zero

MACRO nokit_short
  CLASS CORE ;
  SIZE 1.0 BY ;
END nokit_short

MACRO nokit_sizeless
  CLASS CORE ;
END nokit_sizeless

MACRO nokit_after
  SIZE 3.0 BY 4.0 ;
END nokit_after

END LIBRARY
