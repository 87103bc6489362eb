* ==============================================================================
* trim_code.spice    trim code pins from the code parameter
* ==============================================================================

* Code 63 is what the search finds with no mismatch, at every corner and both
* speeds. A deck that sets its own code puts its .param after this include.
.param code=63

.param code_bit0 = {floor(code / 1)  - 2 * floor(code / 2)}
.param code_bit1 = {floor(code / 2)  - 2 * floor(code / 4)}
.param code_bit2 = {floor(code / 4)  - 2 * floor(code / 8)}
.param code_bit3 = {floor(code / 8)  - 2 * floor(code / 16)}
.param code_bit4 = {floor(code / 16) - 2 * floor(code / 32)}
.param code_bit5 = {floor(code / 32) - 2 * floor(code / 64)}
.param code_bit6 = {floor(code / 64) - 2 * floor(code / 128)}

* Each pin is tied to its rail through 1 kohm, as a logic output would hold it.
* The other side is 1 Gohm, because 1 Tohm on every pin stalled the power
* transient at tt and 1 Gb/s (timestep too small).
Rcode0h  vdd  code0  {code_bit0 > 0.5 ? 1k : 1g}  noisy=0
Rcode0l  code0  0    {code_bit0 > 0.5 ? 1g : 1k}  noisy=0
Rcode1h  vdd  code1  {code_bit1 > 0.5 ? 1k : 1g}  noisy=0
Rcode1l  code1  0    {code_bit1 > 0.5 ? 1g : 1k}  noisy=0
Rcode2h  vdd  code2  {code_bit2 > 0.5 ? 1k : 1g}  noisy=0
Rcode2l  code2  0    {code_bit2 > 0.5 ? 1g : 1k}  noisy=0
Rcode3h  vdd  code3  {code_bit3 > 0.5 ? 1k : 1g}  noisy=0
Rcode3l  code3  0    {code_bit3 > 0.5 ? 1g : 1k}  noisy=0
Rcode4h  vdd  code4  {code_bit4 > 0.5 ? 1k : 1g}  noisy=0
Rcode4l  code4  0    {code_bit4 > 0.5 ? 1g : 1k}  noisy=0
Rcode5h  vdd  code5  {code_bit5 > 0.5 ? 1k : 1g}  noisy=0
Rcode5l  code5  0    {code_bit5 > 0.5 ? 1g : 1k}  noisy=0
Rcode6h  vdd  code6  {code_bit6 > 0.5 ? 1k : 1g}  noisy=0
Rcode6l  code6  0    {code_bit6 > 0.5 ? 1g : 1k}  noisy=0
