Divider block bench
.include ../cells/lias_divider.spice

* Drive the top of the string as the pass device does
* The pass device's output is a few ohms at 0.1 to 2 mA, so 10 ohms stands in for it.
VOUTSOURCE vout_source 0 1.2
ROUTSOURCE vout_source vout 10

* Supply the range switch, range select low for 1.2 V
VIN VIN 0 {vdd}
RSEL VSEL 0 1k

* Load the cell
XDUT VIN 0 VSEL vout fb pgs lias_divider

* Drive a second cell in the 0.9 V range, range select high through 1 kOhm
VOUTSOURCE0V9 vout_source0v9 0 0.9
ROUTSOURCE0V9 vout_source0v9 vout0v9 10
RSEL0V9 VIN VSEL0V9 1k
XDUT0V9 VIN 0 VSEL0V9 vout0v9 fb0v9 pgs0v9 lias_divider

* Load the taps as the top level does
* FB drives the amplifier's input gate and PGS the power-good comparator's, each with its
* channel held near the tail voltage that it sees in regulation.
VTAIL tail 0 0.35
XFB tail fb tail 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPGS tail pgs tail 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFB0V9 tail fb0v9 tail 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPGS0V9 tail pgs0v9 tail 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save v(vout) v(fb) v(pgs) i(voutsource) v(vout0v9) v(fb0v9)

.control
echo "divider_block: operating point"
op

* Report the tap ratios
let fb_error_mv = (v(fb) / 0.75 - v(vout)) * 1000
let pgs_ratio = v(pgs) / v(vout)
let pgs_error_mv = (v(pgs) / 0.8 - v(vout)) * 1000
let idiv_ua = -i(voutsource) * 1e6
echo "divider_block: results"
print fb_error_mv pgs_ratio pgs_error_mv idiv_ua

* Report the 0.9 V range, where FB follows VOUT through its switch
let fb_error_0v9_mv = (v(fb0v9) - v(vout0v9)) * 1000
echo "divider_block: results in the 0.9 V range"
print fb_error_0v9_mv
.endc

.end
