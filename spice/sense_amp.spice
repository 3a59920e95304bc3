* Sense amplifier
* Draw this level as one cell, with both vppcap instances as black boxes, so that its extraction
* holds the gate-node wiring to Cs and to the latch and the coupling between the blocks.
.subckt sense_amp SBL SBLB ISOLATE AZ PA_EN EQ SAE DOUT DOUT_N VDD VSS
xpreamp SBL SBLB capp capn inp inn outp outn outn outp ISOLATE AZ PA_EN EQ VDD VSS preamp
xcapp capp inp VSS vppcap
xcapn capn inn VSS vppcap
xlatch outp outn SAE latchp latchn VDD VSS strongarm

* a decision for SBL above SBLB pulls latchn low, which sets DOUT
xhold latchn latchp DOUT DOUT_N VDD VSS srlatch
.ends sense_amp
