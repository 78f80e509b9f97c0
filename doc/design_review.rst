Design review
=============

The architecture was reviewed against the requirements before any circuit was drawn. Each finding below was
worked through with numbers at a concrete failing case, and its fix is part of the design. The last column says
what covers the finding today. "Open" means the test or run that must cover it does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 18 13

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Coarse search at fine 16 returns a band whose top can sit a whole coarse step above the target, while the
       fine bank reaches half a step (tt, FCW 16, bands at 4.30 and 3.88 GHz leave 21 MHz uncorrected).
     - Serious
     - Search coarse with fine at 0, the band top. Step coarse and search fine again when the fine search ends
       on code 0 or 31.
     - Logic bench cold lock at every FCW with band tables around each target; model cold lock at every corner.
     - Open in the logic, where the band search is not built. The loop bench's own code search follows the fix
       (coarse by SAR at fine 0, then fine).
   * - R2
     - Wake realigned the reference phase before the 8 measuring cycles, which turns a 2% drift into 20 LSB of
       phase and a relock of 124 to 231 cycles.
     - Serious
     - Preset the integral from the residual error over K and realign R after the fine step, just before the PI
       resumes. Allow the thermometer-to-fine carry only within 2 LSB.
     - Model relock row at +1, -1, +5 and -5%; logic bench wake cases.
     - Open. Standby is not built yet.
   * - R3
     - Relock kept the coarse code, so a lock near a fine end cannot absorb the drift (ff, FCW 12, fine 28 plus
       1% needs fine 32.7).
     - Serious
     - Step coarse by one toward the error when a wake step or the running carry would pass fine 0 or 31.
     - Logic bench wake cases from fine 1 and fine 30, slow-ramp tracking case.
     - Open. Standby and the carry are not built yet.
   * - R4
     - The count was captured on the counter's own edge, and one capture cannot resolve a reference edge inside
       the retime flop's decision window.
     - Serious
     - Count on p0, retime on p2 and p6 with a capture each, and let the TDC fraction pick the capture whose edge
       is at least a quarter period from the reference.
     - Reference phase sweep on transistors across one DCO period (``make tdc-sweep``); loop bench count check.
     - Built. At tt the sweep gave 0 count errors in 80 reference edges, and the loop bench 0 count errors at
       tt, ss and ff. The sweep covered each octant edge from -4 to +1.7 ps; ss and ff are not swept.
   * - R5
     - A single park device leaves every stage with A equal to B after release, a DC state that weak keepers
       cannot break.
     - Serious
     - Park with a complementary pair, NMOS on a1 and PMOS on b1.
     - Start-up bench from the parked state and from all nodes at 0 (``make ring-start``).
     - Built. ``make ring-start`` starts in the differential mode at tt. Other corners and the crossings are
       not in a committed run.
   * - R6
     - A beta-multiplier bias alone makes the ring faster when hot (header current up 1.29 to 1.44 times over
       temperature), so 20 °C moves the frequency by up to 7.6%.
     - Serious
     - Sum a Vgs/R current with the beta-multiplier current for a flat ring frequency, and size the banks with 5%
       margin over corners and crossings.
     - Oscillator bench temperature fit at every corner; crossings run.
     - Open. The bias is built; the oscillator bench and the crossings run are not.
   * - R7
     - The bank capacitors follow cscale, so at ff a 3.35:1 ratio gives 3.49 GHz with every bank on.
     - Serious
     - Size banks off at 7.0 GHz or more and banks on at 1.6 GHz or less at tt.
     - range_low and range_high rows at every corner.
     - Open. The oscillator bench is not built.
   * - R8
     - With f = k/C the overlap is least at the top band, and a fine span of 1.25 coarse units gives 0.21.
     - Serious
     - A whole fine span of at least 1.4 coarse units in capacitance.
     - band_overlap row at every corner.
     - Open. The oscillator bench is not built.
   * - R9
     - At ss the thermometer step is about 5 MHz and the integral alone toggles the code, so the limit cycle is
       14 to 40 ps and the ripple case 45 to 59 ps.
     - Serious
     - A first-order sigma-delta modulator moves the PI fraction onto the thermometer. Pushing is designed to
       0.2 %/%. The loop bench's phase step is 8 LSB.
     - ripple_jitter row at every corner; model run with no ripple for the limit cycle alone.
     - Partly built. The modulator is in the logic; the model bench is not built.
   * - R10
     - A 1 ps step in the oscillator bench could take 40 minutes a corner and CI 70 to 130 minutes.
     - Minor
     - Measure each bench once at tt before fixing its size and step codes within one run.
     - Bench times in the README.
     - Built for the loop bench, the start-up bench and the TDC sweep. The other benches are not built.
   * - R11
     - At 3 GHz and 8 MHz of bandwidth the TDC term alone is 4.8 ps rms.
     - Minor
     - Normalize the bandwidth to 4 MHz.
     - random_jitter row, bandwidth row at FCW 12 and 16.
     - Open. Normalization is not built.
   * - R12
     - Measuring 8K over 16 cycles leaves up to 43% error at ff, FCW 12.
     - Minor
     - Switch therm between 0 and 15 for 32 cycles each, and one fine code over 64 cycles.
     - bandwidth row at FCW 12 and 16.
     - Open. Normalization is not built.
   * - R13
     - The unequal capacitors of the thermometer cell had no bound, and a 10 mV offset moves each by about 2% of
       its swing.
     - Minor
     - Make the pairs 25 to 35% unequal and size for a step sigma of 0.35 MHz or less.
     - therm_step and therm_monotonic rows.
     - Open. The thermometer bench is not built.
   * - R14
     - A change of FCW while locked is a 250 MHz step, five times the thermometer's span.
     - Minor
     - A new FCW restarts the band search with the kept K and F.
     - Logic bench case that changes FCW while locked.
     - Open. The band search is not built.
   * - R15
     - An oscillator model that applies its supply at once cannot show the decoupling recharging after park or
       the filtering of supply ripple.
     - Minor
     - The model's oscillator runs from its own supply node, fed through the header's fitted output conductance
       and the decoupling.
     - model_agreement row; wake comparison in the loop bench.
     - Partly built. The supply node is in the model; the wake comparison is not.
