* rs_senseamp input offset, bisection of the bitline split at SAE

* MODELS AND CELLS
* Hand runs only. Under signoff these are replaced by the corner's models and the netlisted cells.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/rs_senseamp.spice
.param vdd=1.8

* SUPPLY
vvdd vdd 0 {vdd}

* BITLINES
* Each side is held from its source through 20 kohm on a column's 40 fF, so the latch's
* kickback lands on a bitline that is nearly floating, as in a read.
vbl bl_src 0 {vdd-0.05}
vblb blb_src 0 {vdd-0.05}
rbl bl_src bl 20k
rblb blb_src blb 20k
cbl bl 0 40f
cblb blb 0 40f

* SENSE ENABLE
vsae sae_src 0 pwl(0 0 0.3n 0 0.4n {vdd})
xsaebuf sae_src 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2

* AMPLIFIER AND OUTPUT LATCH
xsa bl blb sae sao saob vdd 0 rs_senseamp
xset saob qb 0 0 vdd vdd q sky130_fd_sc_hd__nand2_1
xreset sao q 0 0 vdd vdd qb sky130_fd_sc_hd__nand2_1
.nodeset v(q)=0

.control
op
setplot const
let common = op1.v(bl_src)
let lo = -0.15
let hi = 0.15
let wrong = 0
let trial = 0
let split = 0
let level = 0
let bl_low = 0

* SEARCH
* Trials 0 and 1 check that each end of the range resolves its own way, then twelve
* halvings leave 0.07 mV. A trial where SAO falls read BL as the low line. The search
* state lives in the const plot, since every transient opens a plot of its own.
* A trial stops once the latch (st, sc) and both outputs sit below 0.3 V and above 1.3 V,
* a state it does not leave with SAE high. The outputs alone are not enough: near the offset
* both fall while st and sc hang at mid-supply, and either can come back up. The stop is not
* taken in the last 10 ps, since a stop met at the final point stays pending and cuts the
* next trial short after its first point.
stop when time < 1.79e-9 when v(xsa.st) > 1.3 when v(xsa.sc) < 0.3 when v(sao) > 1.3 when v(saob) < 0.3
stop when time < 1.79e-9 when v(xsa.sc) > 1.3 when v(xsa.st) < 0.3 when v(saob) > 1.3 when v(sao) < 0.3
while trial lt 14
  if trial eq 0
    let const.split = lo
  else
    if trial eq 1
      let const.split = hi
    else
      let const.split = (lo + hi) / 2
    end
  end
  let const.level = common + split / 2
  alter vbl dc = $&level
  let const.level = common - split / 2
  alter vblb dc = $&level

  * The step is bounded where the latch decides, or a long step can turn its sign.
  tran 2p 1.8n 0 5p
  let const.bl_low = v(sao)[length(time) - 1] lt v(saob)[length(time) - 1]
  destroy

  if trial eq 0
    let const.wrong = wrong + (bl_low eq 0)
  else
    if trial eq 1
      let const.wrong = wrong + (bl_low eq 1)
    else
      if bl_low eq 1
        let const.lo = split
      else
        let const.hi = split
      end
    end
  end
  let const.trial = trial + 1
end

* RESULT
* An end that resolves the wrong way leaves no offset inside the range, so the figure fails.
let offset_mv = 1000 * (lo + hi) / 2
if wrong gt 0
  let offset_mv = 999
end
print offset_mv
quit
.endc
.end
