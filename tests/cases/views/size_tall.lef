MACRO INV_X1
  CLASS CORE ;
  SIZE 1.380 BY 5.445 ;
END INV_X1
