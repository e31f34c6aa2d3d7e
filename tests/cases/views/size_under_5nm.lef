MACRO INV_X1
  CLASS CORE ;
  SIZE 1.375 BY 5.440 ;
  SITE aglet_site ;
END INV_X1
