# INV_X1 written by hand; only its SIZE is read
VERSION 5.7 ;
MACRO INV_X1
  CLASS CORE ;
  SIZE 1.44 BY 5.04 ;
  SITE NxSite33 ;
END INV_X1
END LIBRARY
