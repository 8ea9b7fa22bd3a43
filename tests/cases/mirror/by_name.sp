JURO bias mirror by device name: ratios of the cell's hv PMOS mirrors at the trimmed code, one mismatch sample per run

.include header.spice
.include juro_bias.spice
.include trim_search.inc

vcc vcc 0 {vdd}
vdd12 vdd12 0 1.2
xdut vcc 0 vdd12 trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbb base juro_bias

* CORE PAIR, fed from its own supply
vcore vcore 0 {vdd}
.include core_pair.inc

.control
* Each ratio is read from the drain currents of the units as the description places them: the
* rows pna and pna2 (BBABBBBABBBBABBBBABBBBABB, 1:4 each) into node A, pmir's DAC input leg C
* against its diode A, and pctat (ABA, 2:1). The device names hold on the schematic only.
op
let pna_in = @n.xdut.xref.xpna.xm3.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna.xm8.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna.xm13.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna.xm18.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna.xm23.nsg13_hv_pmos[ids]
let pna2_in = @n.xdut.xref.xpna2.xm3.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna2.xm8.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna2.xm13.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna2.xm18.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna2.xm23.nsg13_hv_pmos[ids]
let pna_out = @n.xdut.xref.xpna.xm1.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna.xm2.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna.xm4.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna.xm5.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna.xm6.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna.xm7.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna.xm9.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna.xm10.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna.xm11.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna.xm12.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna.xm14.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna.xm15.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna.xm16.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna.xm17.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna.xm19.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna.xm20.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna.xm21.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna.xm22.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna.xm24.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna.xm25.nsg13_hv_pmos[ids]
let pna2_out = @n.xdut.xref.xpna2.xm1.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna2.xm2.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna2.xm4.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna2.xm5.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna2.xm6.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna2.xm7.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna2.xm9.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna2.xm10.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna2.xm11.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna2.xm12.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna2.xm14.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna2.xm15.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna2.xm16.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna2.xm17.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna2.xm19.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna2.xm20.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna2.xm21.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna2.xm22.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna2.xm24.nsg13_hv_pmos[ids] + @n.xdut.xref.xpna2.xm25.nsg13_hv_pmos[ids]
let pna = 100 * ((pna_out + pna2_out) / (pna_in + pna2_in) / 4 - 1)
let ptat_in = @n.xdut.xref.xpmir.xm8.nsg13_hv_pmos[ids] + @n.xdut.xref.xpmir.xm9.nsg13_hv_pmos[ids]
let ptat_out = @n.xdut.xref.xpmir.xm6.nsg13_hv_pmos[ids] + @n.xdut.xref.xpmir.xm11.nsg13_hv_pmos[ids]
let ptat = 100 * (ptat_out / ptat_in - 1)
let ctat_in = @n.xdut.xref.xpctat.xm1.nsg13_hv_pmos[ids] + @n.xdut.xref.xpctat.xm3.nsg13_hv_pmos[ids]
let ctat_out = @n.xdut.xref.xpctat.xm2.nsg13_hv_pmos[ids]
let ctat = 100 * (2 * ctat_out / ctat_in - 1)
echo "ratio_error_pct = $&pna"
echo "ptat_ratio_error_pct = $&ptat"
echo "ctat_ratio_error_pct = $&ctat"
.endc
.end
