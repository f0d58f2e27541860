* ----------------------------------------------------------------------------
* word_zero.inc   trim word held at zero through 1 k
* ----------------------------------------------------------------------------
vdlo  dlo 0 0
rd9 d9 dlo 1k
rd8 d8 dlo 1k
rd7 d7 dlo 1k
rd6 d6 dlo 1k
rd5 d5 dlo 1k
rd4 d4 dlo 1k
rd3 d3 dlo 1k
rd2 d2 dlo 1k
rd1 d1 dlo 1k
rd0 d0 dlo 1k
