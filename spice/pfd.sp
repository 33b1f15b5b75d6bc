.subckt pfd ref fb en upb dn vdd vss

* every device is four times minimum width, because the up and down paths set the static error through
* their delay mismatch: at minimum width the up pulse less the down pulse at zero input skew spread by
* about 40 ps (sigma) over fixed-seed samples at ss_hot and 4 ns, and at four times by about 10 ps

* input buffers, alike on both sides
* the starved taps rise over several hundred ps at 12 ns, and the flops reset slowly on such edges
XNIR1 ref_b ref vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XPIR1 ref_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XNIR2 ref_sharp ref_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XPIR2 ref_sharp ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XNIF1 fb_b fb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XPIF1 fb_b fb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XNIF2 fb_sharp fb_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XPIF2 fb_sharp fb_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching

* reference and feedback flops
XNUA0 ua_0 u2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XNUA1 u1 u4 ua_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XPUA0 u1 u4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XPUA1 u1 u2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XNUB0 ub_0 ref_sharp vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XNUB1 ub_1 clear_b ub_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XNUB2 u2 u1 ub_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XPUB0 u2 u1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XPUB1 u2 clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XPUB2 u2 ref_sharp vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XNUC0 uc_0 u4 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XNUC1 uc_1 ref_sharp uc_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XNUC2 u3 u2 uc_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XPUC0 u3 u2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XPUC1 u3 ref_sharp vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XPUC2 u3 u4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XNUD0 ud_0 clear_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XNUD1 u4 u3 ud_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XPUD0 u4 u3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XPUD1 u4 clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XNUE0 ue_0 up_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XNUE1 up u2 ue_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XPUE0 up u2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XPUE1 up up_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XNUF0 uf_0 clear_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XNUF1 uf_1 u3 uf_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XNUF2 up_b up uf_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XPUF0 up_b up vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XPUF1 up_b u3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XPUF2 up_b clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XNDA0 da_0 d2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XNDA1 d1 d4 da_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XPDA0 d1 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XPDA1 d1 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XNDB0 db_0 fb_sharp vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XNDB1 db_1 clear_b db_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XNDB2 d2 d1 db_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XPDB0 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XPDB1 d2 clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XPDB2 d2 fb_sharp vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XNDC0 dc_0 d4 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XNDC1 dc_1 fb_sharp dc_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XNDC2 d3 d2 dc_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XPDC0 d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XPDC1 d3 fb_sharp vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XPDC2 d3 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XNDD0 dd_0 clear_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XNDD1 d4 d3 dd_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XPDD0 d4 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XPDD1 d4 clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XNDE0 de_0 down_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XNDE1 down d2 de_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XPDE0 down d2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XPDE1 down down_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XNDF0 df_0 clear_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XNDF1 df_1 d3 df_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XNDF2 down_b down df_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XPDF0 down_b down vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XPDF1 down_b d3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XPDF2 down_b clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching

* reset, also held while en is low
XNE en_b en vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XPE en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XNR0 clear_b up nr0 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 ; sixteen times minimum, the reset line drives twelve gates of four times minimum
XNR1 nr0 down vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 ; sixteen times minimum, the reset line drives twelve gates of four times minimum
XNR2 clear_b en_b vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 ; sixteen times minimum, the reset line drives twelve gates of four times minimum
XPR0 pr0 up vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46 ; sixteen times minimum, the reset line drives twelve gates of four times minimum
XPR1 pr0 down vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46 ; sixteen times minimum, the reset line drives twelve gates of four times minimum
XPR2 clear_b en_b pr0 vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46 ; sixteen times minimum, the reset line drives twelve gates of four times minimum

* pump switch drivers
* both sides take their pulse from q, so the pump on-times match the flop outputs
XNU upb up vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XPU upb up vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XND1 down_i down vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XPD1 down_i down vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
XND2 dn down_i vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four times minimum, for up and down matching
XPD2 dn down_i vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four times minimum, for up and down matching
.ends
