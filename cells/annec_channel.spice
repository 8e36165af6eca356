* ----------------------------------------------------------------------
* annec_channel.spice    Annec recording channel, top level
* ----------------------------------------------------------------------
.subckt annec_channel VDD VSS ELP ELN OUTP OUTN VCM IBIAS VMOSR
+ GAIN2 GAIN1 GAIN0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF CKC CMP

* ----------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------
xbias VDD VSS IBIAS ILNA IVGA IDAC annec_bias

xlna  VDD VSS ELP ELN LNAP LNAN VCM VMOSR ILNA annec_lna

xvga  VDD VSS LNAP LNAN TRP TRN OUTP OUTN VCM GAIN2 GAIN1 GAIN0 IVGA annec_vga

xdac  VDD VSS VCM TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF TRP TRN IDAC annec_dac

xcmp  VDD VSS OUTP OUTN CKC CMP annec_comparator

* ----------------------------------------------------------------------
* Estimated wire loads between blocks
* ----------------------------------------------------------------------
* LNA outputs run about 60 um to the VGA port 1 pairs
Cw_lnap   LNAP  VSS 8f
Cw_lnan   LNAN  VSS 8f

* DAC loads sit beside port 3
Cw_trp    TRP   VSS 4f
Cw_trn    TRN   VSS 4f

* outputs reach the comparator and the channel's output pins
Cw_outp   OUTP  VSS 20f
Cw_outn   OUTN  VSS 20f

* bias lines cross the channel
Cw_ilna   ILNA  VSS 15f
Cw_ivga   IVGA  VSS 15f
Cw_idac   IDAC  VSS 15f
.ends annec_channel
