* ==============================================================================
* trim_code.spice    trim code and calibration pins at rest
* ==============================================================================

* Code 63 is what the search finds with no mismatch, at every corner and both
* speeds.  A deck that sets its own code puts its .param after this include,
* and a search in a control block alters Vcode.
.param code=63
Vcode  code  0  {code}

* Each pin follows VDD while its bit is set and is held through 1 kohm, as a
* logic output would hold it.
Bcode0 bit0 0 v = v(vdd) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
Bcode1 bit1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bcode2 bit2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bcode3 bit3 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Bcode4 bit4 0 v = v(vdd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
Bcode5 bit5 0 v = v(vdd) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
Bcode6 bit6 0 v = v(vdd) * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
Rcode0 bit0 code0 1k noisy=0
Rcode1 bit1 code1 1k noisy=0
Rcode2 bit2 code2 1k noisy=0
Rcode3 bit3 code3 1k noisy=0
Rcode4 bit4 code4 1k noisy=0
Rcode5 bit5 code5 1k noisy=0
Rcode6 bit6 code6 1k noisy=0

* HOLD, STROBE and SWAP low, as the logic leaves them once the trim holds
Vhold   hold    0  0
Vstrobe strobe  0  0
Vswap   swap    0  0

