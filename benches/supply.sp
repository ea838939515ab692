* ------------------------------------------------------------------------------
* supply.sp
* Bond-wire supply and host bias reference
* ------------------------------------------------------------------------------

* supply through a bond wire
Vdd   supply 0    {vdd}
Lbond supply bond 0.6n
Rbond bond   vcc  0.2

* host bias generator, 100 uA sink with 1 Mohm output resistance
Iref  iref   0    100u
Rref  iref   0    1meg
