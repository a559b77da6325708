* The mirror stand-ins without cascode_mirror_p_max, so the mirror_dc bench must fail
* Each stand-in's reference draws 1 mS (V(G) - 0.5 V), or 1 mS (VDD - V(G) - 0.5 V)
* for a pfet one, through REF of a cascoded mirror or DREF of a plain one, and
* output n draws factor n times that, so ratio_error_pct is 100 max |factor / ratio - 1|:
*   n_mixer      8.0808 : 8          (ratio 8, 8)     1.01 %, just past the 1 % row, the worst first
*   n_min        0.9901              (ratio 1)        0.99 %, just inside it, below the ratio
*   n_max        8 : 8 : 7.9192      (ratio 8, 8, 8)  1.01 %, the worst last, below the ratio
*   p_bias       1 : 2.0202          (ratio 1, 2)     1.01 %, the worst last
*   p_min        1                   (ratio 1)        0
*   p_max        8.0792 : 8 : 8      (ratio 8, 8, 8)  0.99 %, just inside it, the worst first
*   plain_n_bias 1 : 6.0606          (ratio 1, 6)     1.01 %, the worst last
*   plain_n_min  1.0099              (ratio 1)        0.99 %, just inside it, above the ratio
*   plain_n_max  7.9192 : 8 : 8      (ratio 8, 8, 8)  1.01 %, the worst first, below the ratio
*   plain_p_bias 5.9406              (ratio 6)        0.99 %, just inside it, below the ratio
*   plain_p_min  1                   (ratio 1)        0
*   plain_p_max  8 : 8.0808 : 8      (ratio 8, 8, 8)  1.01 %, the worst in the middle
* D and GC ports of a cascoded stand-in end in 1 Mohm to ground, so no node
* floats. The bench ties a plain stand-in's G to DREF and holds its outputs.

.subckt cascode_mirror_n_mixer DREF D1 D2 G GC REF OUT1 OUT2 VSS
BREF REF VSS I = 1m * (v(G) - 0.5)
BOUT1 OUT1 VSS I = 8.0808m * (v(G) - 0.5)
BOUT2 OUT2 VSS I = 8m * (v(G) - 0.5)
RDREF DREF VSS 1meg
RD1 D1 VSS 1meg
RD2 D2 VSS 1meg
RGC GC VSS 1meg
.ends

.subckt cascode_mirror_n_min DREF D1 G GC REF OUT1 VSS
BREF REF VSS I = 1m * (v(G) - 0.5)
BOUT1 OUT1 VSS I = 0.9901m * (v(G) - 0.5)
RDREF DREF VSS 1meg
RD1 D1 VSS 1meg
RGC GC VSS 1meg
.ends

.subckt cascode_mirror_n_max DREF D1 D2 D3 G GC REF OUT1 OUT2 OUT3 VSS
BREF REF VSS I = 1m * (v(G) - 0.5)
BOUT1 OUT1 VSS I = 8m * (v(G) - 0.5)
BOUT2 OUT2 VSS I = 8m * (v(G) - 0.5)
BOUT3 OUT3 VSS I = 7.9192m * (v(G) - 0.5)
RDREF DREF VSS 1meg
RD1 D1 VSS 1meg
RD2 D2 VSS 1meg
RD3 D3 VSS 1meg
RGC GC VSS 1meg
.ends

.subckt cascode_mirror_p_bias DREF D1 D2 G GC REF OUT1 OUT2 VSS VDD
BREF VDD REF I = 1m * (v(VDD) - v(G) - 0.5)
BOUT1 VDD OUT1 I = 1m * (v(VDD) - v(G) - 0.5)
BOUT2 VDD OUT2 I = 2.0202m * (v(VDD) - v(G) - 0.5)
RDREF DREF VSS 1meg
RD1 D1 VSS 1meg
RD2 D2 VSS 1meg
RGC GC VSS 1meg
.ends

.subckt cascode_mirror_p_min DREF D1 G GC REF OUT1 VSS VDD
BREF VDD REF I = 1m * (v(VDD) - v(G) - 0.5)
BOUT1 VDD OUT1 I = 1m * (v(VDD) - v(G) - 0.5)
RDREF DREF VSS 1meg
RD1 D1 VSS 1meg
RGC GC VSS 1meg
.ends

.subckt mirror_n_bias DREF D1 D2 G VSS
BREF DREF VSS I = 1m * (v(G) - 0.5)
BOUT1 D1 VSS I = 1m * (v(G) - 0.5)
BOUT2 D2 VSS I = 6.0606m * (v(G) - 0.5)
.ends

.subckt mirror_n_min DREF D1 G VSS
BREF DREF VSS I = 1m * (v(G) - 0.5)
BOUT1 D1 VSS I = 1.0099m * (v(G) - 0.5)
.ends

.subckt mirror_n_max DREF D1 D2 D3 G VSS
BREF DREF VSS I = 1m * (v(G) - 0.5)
BOUT1 D1 VSS I = 7.9192m * (v(G) - 0.5)
BOUT2 D2 VSS I = 8m * (v(G) - 0.5)
BOUT3 D3 VSS I = 8m * (v(G) - 0.5)
.ends

.subckt mirror_p_bias DREF D1 G VSS VDD
BREF VDD DREF I = 1m * (v(VDD) - v(G) - 0.5)
BOUT1 VDD D1 I = 5.9406m * (v(VDD) - v(G) - 0.5)
.ends

.subckt mirror_p_min DREF D1 G VSS VDD
BREF VDD DREF I = 1m * (v(VDD) - v(G) - 0.5)
BOUT1 VDD D1 I = 1m * (v(VDD) - v(G) - 0.5)
.ends

.subckt mirror_p_max DREF D1 D2 D3 G VSS VDD
BREF VDD DREF I = 1m * (v(VDD) - v(G) - 0.5)
BOUT1 VDD D1 I = 8m * (v(VDD) - v(G) - 0.5)
BOUT2 VDD D2 I = 8.0808m * (v(VDD) - v(G) - 0.5)
BOUT3 VDD D3 I = 8m * (v(VDD) - v(G) - 0.5)
.ends
