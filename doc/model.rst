rmsdet Verilog-A model
======================

1 Design
--------

model/rmsdet.va is a behavioural model of the detector with the pins of the
rmsdet macro. `make model` compiles it with OpenVAF into
build/model/rmsdet.osdi, which ngspice loads with its osdi command. The model
holds only continuous-time terms, because OpenVAF compiles event and delay
operators but gives wrong results with them.

The differential input vd = V(inp, inn) is squared with a quartic departure
and the signal pair's offset,

    square = vd^2 (1 + compression vd^2) + 2 pair_offset vd

and the reading target is

    K(g) square + zero + offset_step (o - offset_ref),   K(g) = k gain_ratio^(g - gain_ref)

where g and o are the gain and offset codes, decoded from the code pins
against half the supply. The target passes through the averaging pole tau and
the amplifier pole tau2, each a state node with a capacitor-like term. vout is
vzero plus the reading, and vzero is vzero_ratio times the supply. With en low
both outputs fall to vss.

2 Parameters
------------

The model bench (benches/model.py) fits every parameter at the corner it runs
at, after the production trim at 27 C, and writes them to model_params.json in
its run folder. The parameters and their sources are listed below.

=============  ======  =====================================================================
Parameter      Unit    Source
=============  ======  =====================================================================
k              V/V^2   DC levels of 0, +/-100 and +/-141 mV at the trimmed codes, even part
gain_ref               trimmed gain code
gain_ratio             K at the nominal gain code and the farthest other code that the trim
                       measured at 27 C, or the next code up when the trim measured one
zero           V       zero-input reading at the trimmed codes
offset_ref             trimmed offset code
offset_step    V       zero-input reading 32 offset codes away
compression    1/V^2   DC levels of 100 and 141 mV, even part
pair_offset    V       DC levels of +/-100 mV, odd part
tau, tau2      s       step of the DC input from 0 to 100 mV, first two moments
vzero_ratio            vzero at zero input over the supply
rout           Ohm     output drive of vout and vzero, 10 Ohm, not fitted
=============  ======  =====================================================================

The upper DC level of 141 mV squares to the mean square of a 200 mV-peak
tone, so the reading stays inside the output range. The law beyond it, up to
the 200 mV instantaneous input of a 200 mV-peak tone, follows from the quartic
term. The model has no temperature or supply dependence of its own and holds
only at the corner and temperature it was fitted at. It does not model the
wake from power-down.

3 Verification
--------------

The model bench prints error_db, the model reading against the transistor
reading of the same 100 mV-peak tone at 10 MHz and the same codes, for the
row model_agreement. It also prints k, the gain at the nominal gain code as the
trim measures it at 27 C, for the project row model_k. The law sweep from 20
to 200 mV peak is recorded by `make law-sweep` in doc/records/law_sweep.rst.
