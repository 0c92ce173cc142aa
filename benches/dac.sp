* rmsdet_dac step at the carry into the top bit
* ==============================================================================
* dac.sp -- offset DAC alone, steps at its major carry
* ==============================================================================
.include ../ip/rmsdet_dac.spice

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* word is the DAC's own 9-bit input, every set bit into inj_p. The logic maps
* offset codes 127 to 128 and 383 to 384 onto the carry from 255 to 256.
* Both legs sit at 0.4 V, the network's level at a zero reading, and idac
* draws the bias block's 17.6 uA.

.param word  = 0
.param vleg  = 0.4
.param idac  = 17.6u
.param b8 = 'floor(word/256) - 2*floor(word/512)'
.param b7 = 'floor(word/128) - 2*floor(word/256)'
.param b6 = 'floor(word/64)  - 2*floor(word/128)'
.param b5 = 'floor(word/32)  - 2*floor(word/64)'
.param b4 = 'floor(word/16)  - 2*floor(word/32)'
.param b3 = 'floor(word/8)   - 2*floor(word/16)'
.param b2 = 'floor(word/4)   - 2*floor(word/8)'
.param b1 = 'floor(word/2)   - 2*floor(word/4)'
.param b0 = 'word            - 2*floor(word/2)'

* ------------------------------------------------------------------------------
* Supply, reference and bits
* ------------------------------------------------------------------------------
Vsupply  vdd      0        DC {vdd}
Ven      en_on    0        DC {vdd}
Iref     idac     0        DC {idac}
Vp8      p8       0        DC {vdd*(1-b8)}
Vp7      p7       0        DC {vdd*(1-b7)}
Vp6      p6       0        DC {vdd*(1-b6)}
Vp5      p5       0        DC {vdd*(1-b5)}
Vp4      p4       0        DC {vdd*(1-b4)}
Vp3      p3       0        DC {vdd*(1-b3)}
Vp2      p2       0        DC {vdd*(1-b2)}
Vp1      p1       0        DC {vdd*(1-b1)}
Vp0      p0       0        DC {vdd*(1-b0)}
Vinjp    injp     0        DC {vleg}
Vinjn    injn     0        DC {vleg}

Xdut     vdd      0        en_on    idac
+        p8 p7 p6 p5 p4 p3 p2 p1 p0
+        vdd vdd vdd vdd vdd vdd vdd vdd vdd
+        injp     injn     rmsdet_dac

.options reltol=1e-6 abstol=1e-15

.control
* one operating point a word: zero, full scale, and both sides of the carry
let words = vector(4)
let words[0] = 0
let words[1] = 511
let words[2] = 255
let words[3] = 256
let current = vector(4)
let index = 0
while index < 4
  let now = words[index]
  alterparam word = $&now
  reset
  op
  let current[index] = i(vinjp)
  let index = index + 1
end

let lsb_na  = (current[1] - current[0]) / 511 * 1e9
let full_ua = current[1] * 1e6
let carry_lsb = (current[3] - current[2]) / (current[1] - current[0]) * 511
echo "lsb_na = $&lsb_na"
echo "full_ua = $&full_ua"
echo "carry_lsb = $&carry_lsb"
.endc

.end
