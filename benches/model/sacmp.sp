Dewtap model bench: duty comparator offset at 0.6 V common mode
.include @HEADER@
.include @NETLIST@
.include @KIT@

* SUPPLY
Vdd vdd 0 {vdd}

* CLOCK
* clk_ctl at 75 MHz, falling at 5 ns and 18.3 ns, so each run holds two decisions.
Vclk clk_src 0 pulse({vdd} 0 5n 60p 60p 6.6n 13.333n)
Xbuf clk clk_src vdd 0 sg13g2_buf_2
XWclk clk 0 cparasitic c=2f

* INPUTS
Vp p_src 0 0.6
Vn n_src 0 0.6
XRp p_src inp 0 rppd w=0.5u l=4u
XRn n_src inn 0 rppd w=0.5u l=4u
XWp inp 0 cparasitic c=25f
XWn inn 0 cparasitic c=25f

* COMPARATOR AND THE SYNCHRONISER'S INPUT
Xcmp clk inp inn out vdd 0 sacmp
XNo yo out 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPo yo out vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWo out 0 cparasitic c=2f
XWyo yo 0 cparasitic c=0.3f

* Only the vectors written to the raw file and read below are kept, to cut memory and run time.
.save v(out) v(inp) v(inn)
.control
set num_threads=1
option method=trap
set appendwrite

* SEARCH
* Ten halvings of +-20 mV. out is read after the second decision, and every run is written so
* the bench repeats the search from the waveforms.
let vsup = @VDD@
let lo = -0.02
let hi = 0.02
let n = 0
let mid = 0
let vp = 0
let vn = 0
let high = 0
while n < 10
  let mid = (lo + hi)/2
  let vp = 0.6 + mid/2
  let vn = 0.6 - mid/2
  alter vp dc=$&vp
  alter vn dc=$&vn
  tran 20p 25n 0 20p
  write @NAME@.raw v(out) v(inp) v(inn)
  let high = v(out)[length(v(out)) - 1] gt 0.5*vsup
  if high
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
.endc
.end
