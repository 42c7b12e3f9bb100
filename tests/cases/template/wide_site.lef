# Made-up LEF whose CoreSite does not divide the reference cell width.
VERSION 5.8 ;
SITE CoreSite
  CLASS CORE ;
  SIZE 0.50 BY 3.78 ;
END CoreSite
END LIBRARY
