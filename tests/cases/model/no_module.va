`include "disciplines.vams"

// a source cut off before its module
