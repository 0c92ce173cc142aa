* ==============================================================================
* rmsdet_cmsense.spice -- input common-mode sense for the replica
* ==============================================================================

.subckt rmsdet_cmsense inp inn vcm vss

* 50 kOhm a side loads a 100 Ohm source by about 0.02 dB. Each side is six
* 32.4u segments in series, interleaved with the other side's in the layout.
XRP1   inp    p1     vss  rppd     w=1u   l=32.4u
XRP2   p1     p2     vss  rppd     w=1u   l=32.4u
XRP3   p2     p3     vss  rppd     w=1u   l=32.4u
XRP4   p3     p4     vss  rppd     w=1u   l=32.4u
XRP5   p4     p5     vss  rppd     w=1u   l=32.4u
XRP6   p5     vcm    vss  rppd     w=1u   l=32.4u
XRN1   inn    n1     vss  rppd     w=1u   l=32.4u
XRN2   n1     n2     vss  rppd     w=1u   l=32.4u
XRN3   n2     n3     vss  rppd     w=1u   l=32.4u
XRN4   n3     n4     vss  rppd     w=1u   l=32.4u
XRN5   n4     n5     vss  rppd     w=1u   l=32.4u
XRN6   n5     vcm    vss  rppd     w=1u   l=32.4u

* Removes the residual difference-mode ripple from the replica gates
XCCM   vcm    vss         cap_cmim w=20u  l=20u

.ends rmsdet_cmsense
