|NW.a             |5.1.  NW.a Min. NWell width                                                                                 |0.623     
