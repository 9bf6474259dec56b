* Lead and quantizer core

.subckt core VDD VSS EN VCM ILD IQ XP XN FW STB YP YN D D_N
XLEAD VDD VSS EN VCM ILD XP XN FW YP YN lead
XQUANT VDD VSS EN IQ YP YN STB D D_N quantizer

* wire loads between lead and quantizer
XWYP YP VSS cparasitic c=5f                                ; lead to quantizer wiring
XWYN YN VSS cparasitic c=5f                                ; lead to quantizer wiring
.ends core
