VERSION 5.7 ;
MACRO rm_trinv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.76 BY 2.72 ;
  SITE unithd ;
END rm_trinv_1
END LIBRARY
