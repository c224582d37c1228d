* two resistors in parallel, one drawn as two segments in kit-like wrappers
IQ 0 n DC 0 AC 1
XDUT n divider

.subckt divider n
XRA n 0 segmented
XRB n 0 plain
.ends

.subckt segmented a b
X0 a m half
X1 m b half
.ends

.subckt half a b
RBODY a b 500
.ends

.subckt plain a b
X0 a b body
.ends

.subckt body a b
RBODY a b 3k
.ends

.control
noise v(n) IQ dec 10 1k 1G 1
print all > noise_summary.txt
.endc
.end
