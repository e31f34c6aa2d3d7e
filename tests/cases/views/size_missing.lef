MACRO INV_X1
  CLASS CORE ;
END INV_X1
