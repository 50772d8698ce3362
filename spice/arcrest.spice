* Arcrest top level

.subckt arcrest VDD VSS EN INJ_OFF S_PTAT S_VBE S_VREF VREF READY TEST

* PTAT core and resistor legs
xcore VA VB VPTAT VREF VDET VTAP_HI VTAP_LO VSS arcrest_core

* Current-summing legs on the gate line
xsum VDD VSS PG VA VB VREF VDET IBIAS_AMP EN arcrest_sum

* Error amplifier, VB on the non-inverting input
xamp VDD VSS VB VA PG IBIAS_AMP EN HOLD arcrest_amp

* Start-up injector and level detector
xstart VDD VSS EN INJ_OFF VDET VTAP_HI VTAP_LO VB PG HOLD READY arcrest_start

* Test mux, VBE taken from VA
xmux VDD VSS VPTAT VA VREF S_PTAT S_VBE S_VREF TEST arcrest_mux

.ends arcrest
