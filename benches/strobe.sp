rdc_latch strobe delay testbench

* ==============================================================================
* strobe.sp : delay from the fall of CLK to the latch's own strobe
* ==============================================================================

* ==============================================================================
* Parameters
* ==============================================================================
.param tedge = 150p

.csparam vdd_run = {vdd}

* ==============================================================================
* Supplies, clock and inputs
* ==============================================================================
* High for reset, low to evaluate, falling at 1 us and 3 us. The inputs stand
* 10 mV apart at the common mode of an MSB decision, behind the preamp's
* output resistance.
vdd    vdda       0     {vdd}
vclk   clk_source 0     pulse({vdd} 0 1u {tedge} {tedge} 1u 2u)
rclk   clk_source CLK   100
vinp   inp_source 0     1.0
vinn   inn_source 0     0.99
rinp   inp_source INP   20k
rinn   inn_source INN   20k

* ==============================================================================
* DUT
* ==============================================================================
xlatch vdda 0 CLK INP INN COMP rdc_latch

* kit buffer input and wire
ccomp  COMP 0 7f

* ==============================================================================
* Measurements
* ==============================================================================
* The second falling edge is measured, so the first cycle's start-up from the
* operating point is left out. A strobe that misses the half cycle is printed
* as 1000 ns, because CLK then rises and resets the latch before it decides.
.control
save v(CLK) v(xlatch.clock)
tran 5n 4u
let threshold = vdd_run/2
meas tran clk_fall when v(CLK)=$&threshold fall=2
let window = (time gt clk_fall) * (time lt clk_fall + 1u)
let strobed = vecmax(window * (v(xlatch.clock) lt threshold))
if strobed gt 0
  meas tran strobe_fall when v(xlatch.clock)=$&threshold fall=2
  let delay_ns = 1e9*(strobe_fall - clk_fall)
else
  let delay_ns = 1000
end
print delay_ns
.endc

.end
