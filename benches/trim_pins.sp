* trim pins through 10 kohm from a static two's complement code, -8 to 7; a high pin follows the
* supply node given, as a pin tied to VDD would. The gain of each driver is its bit, so a bench may
* also set a code with alter @e.xtrim.e3[gain] and the rest, without reading the netlist again
.subckt trim_pins supply trim3 trim2 trim1 trim0 code=0
.param word={code < 0 ? code + 16 : code}
e3 drive3 0 supply 0 {floor(word/8)}
e2 drive2 0 supply 0 {floor(word/4) - 2*floor(word/8)}
e1 drive1 0 supply 0 {floor(word/2) - 2*floor(word/4)}
e0 drive0 0 supply 0 {word - 2*floor(word/2)}
r3 drive3 trim3 10k
r2 drive2 trim2 10k
r1 drive1 trim1 10k
r0 drive0 trim0 10k
.ends
