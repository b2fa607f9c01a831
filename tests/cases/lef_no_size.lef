VERSION 5.8 ;
MACRO sample_sized
  CLASS CORE ;
  SIZE 1.5 BY 3.78 ;
END sample_sized
MACRO sample_unsized
  CLASS CORE ;
END sample_unsized
END LIBRARY
