* decision time of flash_slice at the taps of slice 1
* written by athwartflash bench decision; edit the generator, not this file

vdd vdd 0 {vdd}
vss vss 0 0

* reference buffers
vrefp refp_src 0 1
vrefn refn_src 0 0.6
rbufp refp_src vrefp 50
rbufn refn_src vrefn 50
* ladder p
xrp0 vrefn lp1 0 rppd w=8u l=1.27u
xrp1 lp1 lp2 0 rppd w=8u l=1.27u
xrp2 lp2 lp3 0 rppd w=8u l=1.27u
xrp3 lp3 lp4 0 rppd w=8u l=1.27u
xrp4 lp4 lp5 0 rppd w=8u l=1.27u
xrp5 lp5 lp6 0 rppd w=8u l=1.27u
xrp6 lp6 lp7 0 rppd w=8u l=1.27u
xrp7 lp7 lp8 0 rppd w=8u l=1.27u
xrp8 lp8 lp9 0 rppd w=8u l=1.27u
xrp9 lp9 lp10 0 rppd w=8u l=1.27u
xrp10 lp10 lp11 0 rppd w=8u l=1.27u
xrp11 lp11 lp12 0 rppd w=8u l=1.27u
xrp12 lp12 lp13 0 rppd w=8u l=1.27u
xrp13 lp13 lp14 0 rppd w=8u l=1.27u
xrp14 lp14 lp15 0 rppd w=8u l=1.27u
xrp15 lp15 lp16 0 rppd w=8u l=1.27u
xrp16 lp16 lp17 0 rppd w=8u l=1.27u
xrp17 lp17 lp18 0 rppd w=8u l=1.27u
xrp18 lp18 lp19 0 rppd w=8u l=1.27u
xrp19 lp19 lp20 0 rppd w=8u l=1.27u
xrp20 lp20 lp21 0 rppd w=8u l=1.27u
xrp21 lp21 lp22 0 rppd w=8u l=1.27u
xrp22 lp22 lp23 0 rppd w=8u l=1.27u
xrp23 lp23 lp24 0 rppd w=8u l=1.27u
xrp24 lp24 lp25 0 rppd w=8u l=1.27u
xrp25 lp25 lp26 0 rppd w=8u l=1.27u
xrp26 lp26 lp27 0 rppd w=8u l=1.27u
xrp27 lp27 lp28 0 rppd w=8u l=1.27u
xrp28 lp28 lp29 0 rppd w=8u l=1.27u
xrp29 lp29 lp30 0 rppd w=8u l=1.27u
xrp30 lp30 lp31 0 rppd w=8u l=1.27u
xrp31 lp31 vrefp 0 rppd w=8u l=1.27u
cp1 lp1 0 30f
cp2 lp3 0 30f
cp3 lp5 0 30f
cp4 lp7 0 30f
cp5 lp9 0 30f
cp6 lp11 0 30f
cp7 lp13 0 30f
cp8 lp15 0 30f
cp9 lp17 0 30f
cp10 lp19 0 30f
cp11 lp21 0 30f
cp12 lp23 0 30f
cp13 lp25 0 30f
cp14 lp27 0 30f
cp15 lp29 0 30f
cp16 lp31 0 30f
* ladder n
xrn0 vrefp ln1 0 rppd w=8u l=1.27u
xrn1 ln1 ln2 0 rppd w=8u l=1.27u
xrn2 ln2 ln3 0 rppd w=8u l=1.27u
xrn3 ln3 ln4 0 rppd w=8u l=1.27u
xrn4 ln4 ln5 0 rppd w=8u l=1.27u
xrn5 ln5 ln6 0 rppd w=8u l=1.27u
xrn6 ln6 ln7 0 rppd w=8u l=1.27u
xrn7 ln7 ln8 0 rppd w=8u l=1.27u
xrn8 ln8 ln9 0 rppd w=8u l=1.27u
xrn9 ln9 ln10 0 rppd w=8u l=1.27u
xrn10 ln10 ln11 0 rppd w=8u l=1.27u
xrn11 ln11 ln12 0 rppd w=8u l=1.27u
xrn12 ln12 ln13 0 rppd w=8u l=1.27u
xrn13 ln13 ln14 0 rppd w=8u l=1.27u
xrn14 ln14 ln15 0 rppd w=8u l=1.27u
xrn15 ln15 ln16 0 rppd w=8u l=1.27u
xrn16 ln16 ln17 0 rppd w=8u l=1.27u
xrn17 ln17 ln18 0 rppd w=8u l=1.27u
xrn18 ln18 ln19 0 rppd w=8u l=1.27u
xrn19 ln19 ln20 0 rppd w=8u l=1.27u
xrn20 ln20 ln21 0 rppd w=8u l=1.27u
xrn21 ln21 ln22 0 rppd w=8u l=1.27u
xrn22 ln22 ln23 0 rppd w=8u l=1.27u
xrn23 ln23 ln24 0 rppd w=8u l=1.27u
xrn24 ln24 ln25 0 rppd w=8u l=1.27u
xrn25 ln25 ln26 0 rppd w=8u l=1.27u
xrn26 ln26 ln27 0 rppd w=8u l=1.27u
xrn27 ln27 ln28 0 rppd w=8u l=1.27u
xrn28 ln28 ln29 0 rppd w=8u l=1.27u
xrn29 ln29 ln30 0 rppd w=8u l=1.27u
xrn30 ln30 ln31 0 rppd w=8u l=1.27u
xrn31 ln31 vrefn 0 rppd w=8u l=1.27u
cn1 ln1 0 30f
cn2 ln3 0 30f
cn3 ln5 0 30f
cn4 ln7 0 30f
cn5 ln9 0 30f
cn6 ln11 0 30f
cn7 ln13 0 30f
cn8 ln15 0 30f
cn9 ln17 0 30f
cn10 ln19 0 30f
cn11 ln21 0 30f
cn12 ln23 0 30f
cn13 ln25 0 30f
cn14 ln27 0 30f
cn15 ln29 0 30f
cn16 ln31 0 30f

* clock, rising edges sample; ri and rq as the driver's flip-flops make them
vclk clk 0 pulse(0 {vdd} 1.25n 0.05n 0.05n 1.2n 2.5n)
vrin rin 0 pwl(0.0000n 0 5.1000n 0 5.1500n 1 7.6000n 1 7.6500n 1 10.1000n 1 10.1500n 0 12.6000n 0 12.6500n 0 15.1000n 0 15.1500n 1 17.6000n 1 17.6500n 0 20.1000n 0 20.1500n 0 22.6000n 0 22.6500n 1 25.1000n 1 25.1500n 1 27.6000n 1 27.6500n 1 30.1000n 1 30.1500n 0 32.6000n 0 32.6500n 0 35.1000n 0 35.1500n 1 37.6000n 1 37.6500n 0 40.1000n 0 40.1500n 0 42.6000n 0 42.6500n 1 45.1000n 1 45.1500n 1 47.6000n 1 47.6500n 1 50.1000n 1 50.1500n 0 52.6000n 0 52.6500n 0 55.1000n 0 55.1500n 1 57.6000n 1 57.6500n 0 60.1000n 0 60.1500n 0 62.6000n 0 62.6500n 1 65.1000n 1 65.1500n 1 67.6000n 1 67.6500n 1 70.1000n 1 70.1500n 0 72.6000n 0 72.6500n 0 75.1000n 0 75.1500n 1 77.6000n 1 77.6500n 0 80.1000n 0 80.1500n 0 82.6000n 0 82.6500n 1)
vrout rout 0 pwl(0.0000n 0 6.3500n 0 6.4000n 1 8.8500n 1 8.9000n 1 11.3500n 1 11.4000n 0 13.8500n 0 13.9000n 0 16.3500n 0 16.4000n 1 18.8500n 1 18.9000n 0 21.3500n 0 21.4000n 0 23.8500n 0 23.9000n 1 26.3500n 1 26.4000n 1 28.8500n 1 28.9000n 1 31.3500n 1 31.4000n 0 33.8500n 0 33.9000n 0 36.3500n 0 36.4000n 1 38.8500n 1 38.9000n 0 41.3500n 0 41.4000n 0 43.8500n 0 43.9000n 1 46.3500n 1 46.4000n 1 48.8500n 1 48.9000n 1 51.3500n 1 51.4000n 0 53.8500n 0 53.9000n 0 56.3500n 0 56.4000n 1 58.8500n 1 58.9000n 0 61.3500n 0 61.4000n 0 63.8500n 0 63.9000n 1 66.3500n 1 66.4000n 1 68.8500n 1 68.9000n 1 71.3500n 1 71.4000n 0 73.8500n 0 73.9000n 0 76.3500n 0 76.4000n 1 78.8500n 1 78.9000n 0 81.3500n 0 81.4000n 0 83.8500n 0 83.9000n 1)
bri ri 0 v=v(rin)*v(vdd)
brq rq 0 v=v(rout)*v(vdd)

* input: full scale in the cycle before, threshold plus overdrive in the test cycle
vthr thr 0 dc 0
vmid mid 0 dc 0.8
vpattern pattern 0 pwl(0.0000n -0.4 5.0000n -0.4 5.0500n 0.4 7.5000n 0.4 7.5500n 0.001 10.0000n 0.001 10.0500n 0.4 12.5000n 0.4 12.5500n 0.001 15.0000n 0.001 15.0500n 0.4 17.5000n 0.4 17.5500n 0.001 20.0000n 0.001 20.0500n 0.4 22.5000n 0.4 22.5500n 0.001 25.0000n 0.001 25.0500n -0.4 27.5000n -0.4 27.5500n 0.001 30.0000n 0.001 30.0500n -0.4 32.5000n -0.4 32.5500n 0.001 35.0000n 0.001 35.0500n -0.4 37.5000n -0.4 37.5500n 0.001 40.0000n 0.001 40.0500n -0.4 42.5000n -0.4 42.5500n 0.001 45.0000n 0.001 45.0500n 0.4 47.5000n 0.4 47.5500n -0.001 50.0000n -0.001 50.0500n 0.4 52.5000n 0.4 52.5500n -0.001 55.0000n -0.001 55.0500n 0.4 57.5000n 0.4 57.5500n -0.001 60.0000n -0.001 60.0500n 0.4 62.5000n 0.4 62.5500n -0.001 65.0000n -0.001 65.0500n -0.4 67.5000n -0.4 67.5500n -0.001 70.0000n -0.001 70.0500n -0.4 72.5000n -0.4 72.5500n -0.001 75.0000n -0.001 75.0500n -0.4 77.5000n -0.4 77.5500n -0.001 80.0000n -0.001 80.0500n -0.4 82.5000n -0.4 82.5500n -0.001)
vselect select 0 pwl(0.0000n 0 5.0000n 0 5.0500n 0 7.5000n 0 7.5500n 1 10.0000n 1 10.0500n 0 12.5000n 0 12.5500n 1 15.0000n 1 15.0500n 0 17.5000n 0 17.5500n 1 20.0000n 1 20.0500n 0 22.5000n 0 22.5500n 1 25.0000n 1 25.0500n 0 27.5000n 0 27.5500n 1 30.0000n 1 30.0500n 0 32.5000n 0 32.5500n 1 35.0000n 1 35.0500n 0 37.5000n 0 37.5500n 1 40.0000n 1 40.0500n 0 42.5000n 0 42.5500n 1 45.0000n 1 45.0500n 0 47.5000n 0 47.5500n 1 50.0000n 1 50.0500n 0 52.5000n 0 52.5500n 1 55.0000n 1 55.0500n 0 57.5000n 0 57.5500n 1 60.0000n 1 60.0500n 0 62.5000n 0 62.5500n 1 65.0000n 1 65.0500n 0 67.5000n 0 67.5500n 1 70.0000n 1 70.0500n 0 72.5000n 0 72.5500n 1 75.0000n 1 75.0500n 0 77.5000n 0 77.5500n 1 80.0000n 1 80.0500n 0 82.5000n 0 82.5500n 1)
bdiff diff 0 v=v(pattern)+v(select)*v(thr)
binp vinp_src 0 v=v(mid)+v(diff)/2
binn vinn_src 0 v=v(mid)-v(diff)/2
rsrcp vinp_src vinp 300
rsrcn vinn_src vinn 300
cinp vinp 0 200f
cinn vinn 0 200f

* tail bias: the bench's current into a diode of the tails' size
ibias vdd bias dc 10u
xbias bias bias vss vss sg13_lv_nmos w=8u l=1u ng=4
xdut vinp vinn lp1 ln1 clk ri bias rq y vdd vss flash_slice
cy y 0 5f

.control
set num_threads=1
* thresholds come from the taps with the clock stopped
op
let threshold = v(lp1) - v(ln1)
let midpoint = v(lp16)
alter vthr dc = threshold
alter vmid dc = midpoint
echo bench threshold at slice taps $&threshold V, midpoint $&midpoint V
tran 5p 87.5000n
wrdata decision.txt v(clk) v(y) v(vdd)
.endc
.end
