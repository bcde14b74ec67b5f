* code pins b3..b0 at {vdd} levels through 1 kohm, set by the parameter code
Vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vcode0 code0 0 {vdd*(code-2*floor(code/2))}
Rcode3 code3 b3 1k
Rcode2 code2 b2 1k
Rcode1 code1 b1 1k
Rcode0 code0 b0 1k
