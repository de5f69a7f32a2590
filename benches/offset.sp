rhizodelta first-stage offset referral, chop state held and chopped
.include $ROOT/build/xschem/int1_sc.spice
.include $ROOT/build/xschem/cbsc_det_chop.spice

.param period=195.3125n reset_cycles=6 held_cycles=5 chopped_cycles=6 source=20m
.param cycles={held_cycles+chopped_cycles}
.param tstop={(reset_cycles+cycles)*period+2n}
.param chop_start={(reset_cycles+held_cycles)*period+period*3/4}

* supply through 1 ohm, references through 10 ohm with 1 nF
vsup supply 0 {vdd}
rsup supply VDD 1
vrefp refp 0 {vcm+vref/2}
rrefp refp VREFP 10
crefp VREFP 0 1n
vrefn refn 0 {vcm-vref/2}
rrefn refn VREFN 10
crefn VREFN 0 1n

* the input equals the dac (u = +0.8 V, bit high), so each y1 step is the threshold error alone
vinp inp_src 0 {vcm+0.4}
rinp inp_src INP 100
cinp INP 0 10p
vinn inn_src 0 {vcm-0.4}
rinn inn_src INN 100
cinn INN 0 10p
vbit bit_src 0 {vdd}
rbit bit_src V 50
vbitb bitb_src 0 0
rbitb bitb_src VB 50

* clock and reset through 50 ohm, 0.5 ns edges; the chop flip-flop stays in reset through the held cycles
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_src CLK 50
vrst rst_src 0 pwl(0 0 {reset_cycles*period+period/4} 0 {reset_cycles*period+period/4+0.5n} {vdd})
rrst rst_src RST_N 50
vchoprst choprst_src 0 pwl(0 0 {chop_start} 0 {chop_start+0.5n} {vdd})
rchoprst choprst_src CHOP_RST_N 50

xclk VDD 0 CLK PH1 PH1B PH1D PH2 PH2B PH2D QCLK clkgen
xbias VDD 0 CLK VREFP VREFN VCMI VBP VBPC VBN VBNC VBNREF IDET1 IDET2 bias_gen

* first stage from its leaf cells, as spice/cbsc_int1.spice wires them, with a source in series with the
* detector's positive input; it follows the chop state, so it stands for an offset of the pair's first
* gate, which the chopper hands to INP in one state and to INN in the other
vamp amp 0 {source}
xsc VDD 0 INP INN VREFP VREFN VCMI PH1 PH1D PH2 PH2D V VB RST_N VGP VGN Y1P Y1N BOTP BOTN int1_sc
bos VGP_DET VGP v=v(amp)*(1-2*v(CHOP)/v(VDD))
xdet VDD 0 VGP_DET VGN VCMI EQ CHOP CHOPB DET IDET1 cbsc_det_chop
xchop PH1 CHOPB CHOP_RST_N 0 0 VDD VDD CHOP CHOPB sky130_fd_sc_hd__dfrbp_1
xseq VDD 0 PH2 RST_N DET P PB E1 E1B E2 E2B S SB EN EQ VBP VBPC cbsc_seq
xramp VDD 0 Y1P Y1N EN E1 E1B E2 E2B VBP VBPC VBN VBNC VCMFB cbsc_ramp
xpreset VDD 0 Y1P Y1N VREFP VREFN P PB cbsc_preset
xcmr VDD 0 Y1P Y1N VBNREF VCMFB PH2B P RST_N cbsc_cmr

* mim bottom plates and wiring of the stage netlist
cbotp BOTP 0 30f
cbotn BOTN 0 30f
cfbotp Y1P 0 120f
cfbotn Y1N 0 120f
cwvgp VGP 0 25f
cwvgn VGN 0 25f
cwoutp Y1P 0 40f
cwoutn Y1N 0 40f
cwdet DET 0 5f
cwe1 E1 0 8f
cwe1b E1B 0 8f
cwe2 E2 0 8f
cwe2b E2B 0 8f
cwp P 0 5f
cwpb PB 0 5f
cwen EN 0 5f
cwcmfb VCMFB 0 10f
cweq EQ 0 5f
cwchop CHOP 0 5f
cwchopb CHOPB 0 5f

* the second stage's y1 sample (cs2a with its bottom plate) stands for the load
cload1 Y1P 0 0.52p
cload2 Y1N 0 0.52p

.save v(PH2) v(CHOP) v(Y1P) v(Y1N) v(supply)
.options klu
.tran 0.2n {tstop}

.control
set num_threads=1
let period = 195.3125e-9
let first = 6
let held = 5
let total = 11
echo "run,cycle,phase,chop,y1" > samples.csv
echo "source = 20e-3" > values.txt
let run = 0
while run < 2
  if run = 1
    alter vamp dc = -20m
  end
  run
  let y1d = v(y1p) - v(y1n)
  let half = v(supply)[0] / 2
  let k = 0
  while k < total
    let start = (first + k) * period
    let t0 = start + period / 2
    let tend = start + period - 2e-9
    let y1k = -1000
    let chopk = -1
    meas tran y1k find y1d at=$&tend
    meas tran chopk find v(chop) at=$&t0
    let chopbit = chopk gt half
    let phase = k ge held
    echo "$&run,$&k,$&phase,$&chopbit,$&y1k" >> samples.csv
    let k = k + 1
  end
  let run = run + 1
end
.endc
.end
