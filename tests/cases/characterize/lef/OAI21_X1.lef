# OAI21_X1 written by hand; only its SIZE is read
VERSION 5.7 ;
MACRO OAI21_X1
  CLASS CORE ;
  SIZE 2.88 BY 5.04 ;
  SITE NxSite33 ;
END OAI21_X1
END LIBRARY
