* wink-lock fit: the edge noise of the reference path, the divider chain and the arbiter's inputs
*
* The circuit of div_lat.sp at DC: the divider chain (div_cml, div_buf, four div_tspc, div_out,
* reset low), ref_in, and the pfd and bbpd on ref and fdiv, enabled. One stage at a time, each
* switched in by its own resistors in one run (edge_stage.inc, written by model/fit.py): a DC loop
* puts the stage's output at mid-rail while its input is AC-shorted (div_buf's pair is balanced by
* symmetry instead), the nodes that a stage needs are held at their levels while it switches, and
* .noise reads the stage's own output noise there; the short on its input takes out every stage
* before it. model/fit.py divides it by the slew rate
* at that node's crossing in div_lat.sp. A latch (div_cml, div_tspc) held at mid-rail sits at its
* metastable point, where .noise is no bound of what an edge gathers: the model takes the latches
* from div_lat.sp's kicks instead.

.include fit_header.inc
* noopiter: each stage's operating point straight from gmin stepping, where the direct Newton
* attempt failed at every stage (the same points, a quarter less time)
.options sparse noopiter
* 1 Gohm from every node to ground: the dynamic nodes of the TSPC stages float at DC (its noise is
* 1e-29 A^2/Hz, nothing beside the stages')
.options rshunt=1e9
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vrst rst 0 0
* the divider's input at its DC level (balanced), the reference port at rest
Vip ip 0 {vdd}
Vin in 0 {vdd}
Vrs refs 0 0
Xcml ip in op on en vdd 0 div_cml
Xbuf op on o ob vdd 0 div_buf
Xt1 o rst q1 q1b vdd 0 div_tspc
Xt2 q1 rst q2 q2b vdd 0 div_tspc
Xt3 q2 rst q3 q3b vdd 0 div_tspc
Xt4 q3 rst q4 q4b vdd 0 div_tspc
Xdo q4 fdiv vdd 0 div_out
Rrs refs refin 50
Xri refin ref clk_dig vdd 0 ref_in
Xpfd ref fdiv en up upb dn dnb vdd 0 pfd
Xbb ref fdiv clk_dig en bb0 bb1 vdd 0 bbpd
Vdum nd 0 dc 0 ac 1
Rdum nd 0 1k

.include edge_stage.inc
.end
