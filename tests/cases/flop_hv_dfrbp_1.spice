* hv_dfrbp_1 schematic from the design table, for the flip-flop benches
.subckt hv_dfrbp_1 CLK D RESET_B Q Q_N VDD VSS
xmn0 clkn CLK VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xmp0 clkn CLK VDD VDD sg13_hv_pmos w=1.08u l=0.45u ng=1
xmn1 clkp clkn VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xmp1 clkp clkn VDD VDD sg13_hv_pmos w=1.08u l=0.45u ng=1
xmn2 mi clkn D VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xmp2 mi clkp D VDD sg13_hv_pmos w=1.08u l=0.45u ng=1
xmn3 mb mi n1 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
xmn4 n1 RESET_B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
xmp3 mb mi VDD VDD sg13_hv_pmos w=1.08u l=0.45u ng=1
xmp4 mb RESET_B VDD VDD sg13_hv_pmos w=1.08u l=0.45u ng=1
xmn5 mf mb VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xmp5 mf mb VDD VDD sg13_hv_pmos w=1.08u l=0.45u ng=1
xmn6 mi clkp mf VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xmp6 mi clkn mf VDD sg13_hv_pmos w=1.08u l=0.45u ng=1
xmn7 si clkp mb VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xmp7 si clkn mb VDD sg13_hv_pmos w=1.08u l=0.45u ng=1
xmn8 sn si VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xmp8 sn si VDD VDD sg13_hv_pmos w=1.08u l=0.45u ng=1
xmn9 sf sn n2 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
xmn10 n2 RESET_B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
xmp9 sf sn VDD VDD sg13_hv_pmos w=1.08u l=0.45u ng=1
xmp10 sf RESET_B VDD VDD sg13_hv_pmos w=1.08u l=0.45u ng=1
xmn11 si clkn sf VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xmp11 si clkp sf VDD sg13_hv_pmos w=1.08u l=0.45u ng=1
xmn12 Q si VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xmp12 Q si VDD VDD sg13_hv_pmos w=1.08u l=0.45u ng=1
xmn13 Q_N sn VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xmp13 Q_N sn VDD VDD sg13_hv_pmos w=1.08u l=0.45u ng=1
.ends hv_dfrbp_1
