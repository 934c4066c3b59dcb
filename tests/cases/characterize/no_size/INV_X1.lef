# INV_X1 without a SIZE line
VERSION 5.7 ;
MACRO INV_X1
  CLASS CORE ;
  SITE NxSite33 ;
END INV_X1
END LIBRARY
