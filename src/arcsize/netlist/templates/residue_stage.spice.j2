{#- ----------------------------------------------------------------------
    residue_stage.spice.j2  flip-around 1-bit MDAC, bottom-plate sampled
    ---------------------------------------------------------------------- #}
{%- macro gate(name, a, b, phase, phaseb, role) -%}
X{{ name }} {{ a }} {{ b }} {{ phase }} {{ phaseb }} VDD VSS tg_switch m={{ units[role] }}
{%- endmacro %}
.subckt residue_stage VDD VSS VINP VINN VOUTP VOUTN VREFP VREFN VCM IBIAS
+ PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B FORCE DFORCE D

* ==== amplifier and capacitors ========================================
* SUMP drives the inverting input, so C1P closes the loop on VOUTP
XOTA VDD VSS IBIAS SUMN SUMP VOUTP VOUTN CMFB VBN fc_ota
XARRAY SUMP SUMN C1P C2P C1N C2N VSS cap_array
XCMFB VOUTP VOUTN CMFB VCM VCMFB VBP PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B VDD VSS sc_cmfb
XBIAS VDD VSS IBIAS VBP bias
XCOMP VDD VSS VINP VINN PHI1B PHI2 FORCE DFORCE D SELECT1 SELECT1B SELECT0 SELECT0B latch_comparator

* ==== sampling, phi1 ==================================================
{{ gate("SIC1P", "VINP", "C1P", "PHI1", "PHI1B", "sample") }}
{{ gate("SIC2P", "VINP", "C2P", "PHI1", "PHI1B", "sample") }}
{{ gate("SIC1N", "VINN", "C1N", "PHI1", "PHI1B", "sample") }}
{{ gate("SIC2N", "VINN", "C2N", "PHI1", "PHI1B", "sample") }}

* ==== summing nodes, phi1e ============================================
{{ gate("SSUMP", "SUMP", "VCM", "PHI1E", "PHI1EB", "summing") }}
{{ gate("SSUMN", "SUMN", "VCM", "PHI1E", "PHI1EB", "summing") }}

* ==== feedback, phi2 ==================================================
{{ gate("SFBP", "C1P", "VOUTP", "PHI2", "PHI2B", "feedback") }}
{{ gate("SFBN", "C1N", "VOUTN", "PHI2", "PHI2B", "feedback") }}

* ==== reference, phi2 and the digit ===================================
* digit 1 subtracts Vref: C2P to VREFP and C2N to VREFN
{{ gate("SR1P", "C2P", "VREFP", "SELECT1", "SELECT1B", "reference") }}
{{ gate("SR1N", "C2N", "VREFN", "SELECT1", "SELECT1B", "reference") }}
{{ gate("SR0P", "C2P", "VREFN", "SELECT0", "SELECT0B", "reference") }}
{{ gate("SR0N", "C2N", "VREFP", "SELECT0", "SELECT0B", "reference") }}
.ends residue_stage
