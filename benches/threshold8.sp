* threshold pair of flash_slice at the taps of slice 8
* written by athwartflash bench threshold; edit the generator, not this file

vdd vdd 0 {vdd}
vss vss 0 0

* taps through the ladder's Thevenin resistance, with the tap capacitance
vtapp tapp_src 0 0.788235
rtapp tapp_src tapp 423.529
ctapp tapp 0 30f
vtapn tapn_src 0 0.811765
rtapn tapn_src tapn 423.529
ctapn tapn 0 30f

* clock, rising edges sample; ri and rq as the driver's flip-flops make them
vclk clk 0 pulse(0 {vdd} 1.25n 0.05n 0.05n 1.2n 2.5n)
vrin rin 0 pwl(0.0000n 1 0.1000n 1 0.1500n 1 2.6000n 1 2.6500n 0 5.1000n 0 5.1500n 1 7.6000n 1 7.6500n 1 10.1000n 1 10.1500n 1 12.6000n 1 12.6500n 1 15.1000n 1 15.1500n 1 17.6000n 1 17.6500n 1 20.1000n 1 20.1500n 1 22.6000n 1 22.6500n 1 25.1000n 1 25.1500n 1 27.6000n 1 27.6500n 1 30.1000n 1 30.1500n 1 32.6000n 1 32.6500n 1 35.1000n 1 35.1500n 1 37.6000n 1 37.6500n 1 40.1000n 1 40.1500n 1 42.6000n 1 42.6500n 1 45.1000n 1 45.1500n 1 47.6000n 1 47.6500n 1 50.1000n 1 50.1500n 0 52.6000n 0 52.6500n 0 55.1000n 0 55.1500n 0 57.6000n 0 57.6500n 0 60.1000n 0 60.1500n 0 62.6000n 0 62.6500n 0 65.1000n 0 65.1500n 0 67.6000n 0 67.6500n 0 70.1000n 0 70.1500n 0 72.6000n 0 72.6500n 0 75.1000n 0 75.1500n 0 77.6000n 0 77.6500n 0 80.1000n 0 80.1500n 0 82.6000n 0 82.6500n 0 85.1000n 0 85.1500n 0 87.6000n 0 87.6500n 0 90.1000n 0 90.1500n 0 92.6000n 0 92.6500n 0 95.1000n 0 95.1500n 1 97.6000n 1 97.6500n 0 100.1000n 0 100.1500n 1 102.6000n 1 102.6500n 0 105.1000n 0 105.1500n 1 107.6000n 1 107.6500n 0 110.1000n 0 110.1500n 1 112.6000n 1 112.6500n 0 115.1000n 0 115.1500n 1 117.6000n 1 117.6500n 0 120.1000n 0 120.1500n 1 122.6000n 1 122.6500n 0 125.1000n 0 125.1500n 1 127.6000n 1 127.6500n 0 130.1000n 0 130.1500n 1 132.6000n 1 132.6500n 0 135.1000n 0 135.1500n 1 137.6000n 1 137.6500n 0 140.1000n 0 140.1500n 1 142.6000n 1 142.6500n 0 145.1000n 0 145.1500n 1 147.6000n 1 147.6500n 0 150.1000n 0 150.1500n 1 152.6000n 1 152.6500n 0 155.1000n 0 155.1500n 1 157.6000n 1 157.6500n 0 160.1000n 0 160.1500n 1 162.6000n 1 162.6500n 0 165.1000n 0 165.1500n 1 167.6000n 1 167.6500n 0 170.1000n 0 170.1500n 1 172.6000n 1 172.6500n 0 175.1000n 0 175.1500n 1 177.6000n 1 177.6500n 0 180.1000n 0 180.1500n 1 182.6000n 1 182.6500n 0 185.1000n 0 185.1500n 1 187.6000n 1 187.6500n 0 190.1000n 0 190.1500n 1 192.6000n 1 192.6500n 0 195.1000n 0 195.1500n 1 197.6000n 1 197.6500n 0 200.1000n 0 200.1500n 1 202.6000n 1 202.6500n 0 205.1000n 0 205.1500n 1 207.6000n 1 207.6500n 0 210.1000n 0 210.1500n 1 212.6000n 1 212.6500n 0)
vrout rout 0 pwl(0.0000n 1 1.3500n 1 1.4000n 1 3.8500n 1 3.9000n 0 6.3500n 0 6.4000n 1 8.8500n 1 8.9000n 1 11.3500n 1 11.4000n 1 13.8500n 1 13.9000n 1 16.3500n 1 16.4000n 1 18.8500n 1 18.9000n 1 21.3500n 1 21.4000n 1 23.8500n 1 23.9000n 1 26.3500n 1 26.4000n 1 28.8500n 1 28.9000n 1 31.3500n 1 31.4000n 1 33.8500n 1 33.9000n 1 36.3500n 1 36.4000n 1 38.8500n 1 38.9000n 1 41.3500n 1 41.4000n 1 43.8500n 1 43.9000n 1 46.3500n 1 46.4000n 1 48.8500n 1 48.9000n 1 51.3500n 1 51.4000n 0 53.8500n 0 53.9000n 0 56.3500n 0 56.4000n 0 58.8500n 0 58.9000n 0 61.3500n 0 61.4000n 0 63.8500n 0 63.9000n 0 66.3500n 0 66.4000n 0 68.8500n 0 68.9000n 0 71.3500n 0 71.4000n 0 73.8500n 0 73.9000n 0 76.3500n 0 76.4000n 0 78.8500n 0 78.9000n 0 81.3500n 0 81.4000n 0 83.8500n 0 83.9000n 0 86.3500n 0 86.4000n 0 88.8500n 0 88.9000n 0 91.3500n 0 91.4000n 0 93.8500n 0 93.9000n 0 96.3500n 0 96.4000n 1 98.8500n 1 98.9000n 0 101.3500n 0 101.4000n 1 103.8500n 1 103.9000n 0 106.3500n 0 106.4000n 1 108.8500n 1 108.9000n 0 111.3500n 0 111.4000n 1 113.8500n 1 113.9000n 0 116.3500n 0 116.4000n 1 118.8500n 1 118.9000n 0 121.3500n 0 121.4000n 1 123.8500n 1 123.9000n 0 126.3500n 0 126.4000n 1 128.8500n 1 128.9000n 0 131.3500n 0 131.4000n 1 133.8500n 1 133.9000n 0 136.3500n 0 136.4000n 1 138.8500n 1 138.9000n 0 141.3500n 0 141.4000n 1 143.8500n 1 143.9000n 0 146.3500n 0 146.4000n 1 148.8500n 1 148.9000n 0 151.3500n 0 151.4000n 1 153.8500n 1 153.9000n 0 156.3500n 0 156.4000n 1 158.8500n 1 158.9000n 0 161.3500n 0 161.4000n 1 163.8500n 1 163.9000n 0 166.3500n 0 166.4000n 1 168.8500n 1 168.9000n 0 171.3500n 0 171.4000n 1 173.8500n 1 173.9000n 0 176.3500n 0 176.4000n 1 178.8500n 1 178.9000n 0 181.3500n 0 181.4000n 1 183.8500n 1 183.9000n 0 186.3500n 0 186.4000n 1 188.8500n 1 188.9000n 0 191.3500n 0 191.4000n 1 193.8500n 1 193.9000n 0 196.3500n 0 196.4000n 1 198.8500n 1 198.9000n 0 201.3500n 0 201.4000n 1 203.8500n 1 203.9000n 0 206.3500n 0 206.4000n 1 208.8500n 1 208.9000n 0 211.3500n 0 211.4000n 1 213.8500n 1 213.9000n 0)
bri ri 0 v=v(rin)*v(vdd)
brq rq 0 v=v(rout)*v(vdd)

* searches: each accumulator steps after its own decision, down when y is high
vsel_pp sel_pp 0 pwl(0.0000n 0 2.5000n 0 2.5500n 0 5.0000n 0 5.0500n 1 7.5000n 1 7.5500n 0 10.0000n 0 10.0500n 1 12.5000n 1 12.5500n 0 15.0000n 0 15.0500n 1 17.5000n 1 17.5500n 0 20.0000n 0 20.0500n 1 22.5000n 1 22.5500n 0 25.0000n 0 25.0500n 1 27.5000n 1 27.5500n 0 30.0000n 0 30.0500n 1 32.5000n 1 32.5500n 0 35.0000n 0 35.0500n 1 37.5000n 1 37.5500n 0 40.0000n 0 40.0500n 1 42.5000n 1 42.5500n 0 45.0000n 0 45.0500n 1 47.5000n 1 47.5500n 0 50.0000n 0 50.0500n 0 52.5000n 0 52.5500n 0 55.0000n 0 55.0500n 0 57.5000n 0 57.5500n 0 60.0000n 0 60.0500n 0 62.5000n 0 62.5500n 0 65.0000n 0 65.0500n 0 67.5000n 0 67.5500n 0 70.0000n 0 70.0500n 0 72.5000n 0 72.5500n 0 75.0000n 0 75.0500n 0 77.5000n 0 77.5500n 0 80.0000n 0 80.0500n 0 82.5000n 0 82.5500n 0 85.0000n 0 85.0500n 0 87.5000n 0 87.5500n 0 90.0000n 0 90.0500n 0 92.5000n 0 92.5500n 0 95.0000n 0 95.0500n 1 97.5000n 1 97.5500n 0 100.0000n 0 100.0500n 0 102.5000n 0 102.5500n 0 105.0000n 0 105.0500n 1 107.5000n 1 107.5500n 0 110.0000n 0 110.0500n 0 112.5000n 0 112.5500n 0 115.0000n 0 115.0500n 1 117.5000n 1 117.5500n 0 120.0000n 0 120.0500n 0 122.5000n 0 122.5500n 0 125.0000n 0 125.0500n 1 127.5000n 1 127.5500n 0 130.0000n 0 130.0500n 0 132.5000n 0 132.5500n 0 135.0000n 0 135.0500n 1 137.5000n 1 137.5500n 0 140.0000n 0 140.0500n 0 142.5000n 0 142.5500n 0 145.0000n 0 145.0500n 1 147.5000n 1 147.5500n 0 150.0000n 0 150.0500n 0 152.5000n 0 152.5500n 0 155.0000n 0 155.0500n 1 157.5000n 1 157.5500n 0 160.0000n 0 160.0500n 0 162.5000n 0 162.5500n 0 165.0000n 0 165.0500n 1 167.5000n 1 167.5500n 0 170.0000n 0 170.0500n 0 172.5000n 0 172.5500n 0 175.0000n 0 175.0500n 1 177.5000n 1 177.5500n 0 180.0000n 0 180.0500n 0 182.5000n 0 182.5500n 0 185.0000n 0 185.0500n 1 187.5000n 1 187.5500n 0 190.0000n 0 190.0500n 0 192.5000n 0 192.5500n 0 195.0000n 0 195.0500n 1 197.5000n 1 197.5500n 0 200.0000n 0 200.0500n 0 202.5000n 0 202.5500n 0 205.0000n 0 205.0500n 1 207.5000n 1 207.5500n 0 210.0000n 0 210.0500n 0 212.5000n 0 212.5500n 0)
vupd_pp upd_pp 0 pwl(0.0000n 0 8.6000n 0 8.6100n 0.032 8.6900n 0.032 8.7000n 0 13.6000n 0 13.6100n 0.016 13.6900n 0.016 13.7000n 0 18.6000n 0 18.6100n 0.008 18.6900n 0.008 18.7000n 0 23.6000n 0 23.6100n 0.004 23.6900n 0.004 23.7000n 0 28.6000n 0 28.6100n 0.002 28.6900n 0.002 28.7000n 0 33.6000n 0 33.6100n 0.001 33.6900n 0.001 33.7000n 0 38.6000n 0 38.6100n 0.0005 38.6900n 0.0005 38.7000n 0 43.6000n 0 43.6100n 0.00025 43.6900n 0.00025 43.7000n 0 48.6000n 0 48.6100n 0.000125 48.6900n 0.000125 48.7000n 0 98.6000n 0 98.6100n 0.00025 98.6900n 0.00025 98.7000n 0 108.6000n 0 108.6100n 0.00025 108.6900n 0.00025 108.7000n 0 118.6000n 0 118.6100n 0.00025 118.6900n 0.00025 118.7000n 0 128.6000n 0 128.6100n 0.00025 128.6900n 0.00025 128.7000n 0 138.6000n 0 138.6100n 0.00025 138.6900n 0.00025 138.7000n 0 148.6000n 0 148.6100n 0.00025 148.6900n 0.00025 148.7000n 0 158.6000n 0 158.6100n 0.00025 158.6900n 0.00025 158.7000n 0 168.6000n 0 168.6100n 0.00025 168.6900n 0.00025 168.7000n 0 178.6000n 0 178.6100n 0.00025 178.6900n 0.00025 178.7000n 0 188.6000n 0 188.6100n 0.00025 188.6900n 0.00025 188.7000n 0 198.6000n 0 198.6100n 0.00025 198.6900n 0.00025 198.7000n 0)
vofs_pp ofs_pp 0 pwl(0.0000n 0 48.6000n 0 48.6100n -0.001 48.6900n -0.001 48.7000n 0)
cacc_pp acc_pp 0 1p
racc_pp acc_pp 0 1e15
bacc_pp 0 acc_pp i=0.0111111*(v(ofs_pp)-v(upd_pp)*tanh(50*(v(y)-0.5*v(vdd))))
vsel_pm sel_pm 0 pwl(0.0000n 0 2.5000n 0 2.5500n 0 5.0000n 0 5.0500n 0 7.5000n 0 7.5500n 1 10.0000n 1 10.0500n 0 12.5000n 0 12.5500n 1 15.0000n 1 15.0500n 0 17.5000n 0 17.5500n 1 20.0000n 1 20.0500n 0 22.5000n 0 22.5500n 1 25.0000n 1 25.0500n 0 27.5000n 0 27.5500n 1 30.0000n 1 30.0500n 0 32.5000n 0 32.5500n 1 35.0000n 1 35.0500n 0 37.5000n 0 37.5500n 1 40.0000n 1 40.0500n 0 42.5000n 0 42.5500n 1 45.0000n 1 45.0500n 0 47.5000n 0 47.5500n 1 50.0000n 1 50.0500n 0 52.5000n 0 52.5500n 0 55.0000n 0 55.0500n 0 57.5000n 0 57.5500n 0 60.0000n 0 60.0500n 0 62.5000n 0 62.5500n 0 65.0000n 0 65.0500n 0 67.5000n 0 67.5500n 0 70.0000n 0 70.0500n 0 72.5000n 0 72.5500n 0 75.0000n 0 75.0500n 0 77.5000n 0 77.5500n 0 80.0000n 0 80.0500n 0 82.5000n 0 82.5500n 0 85.0000n 0 85.0500n 0 87.5000n 0 87.5500n 0 90.0000n 0 90.0500n 0 92.5000n 0 92.5500n 0 95.0000n 0 95.0500n 0 97.5000n 0 97.5500n 0 100.0000n 0 100.0500n 1 102.5000n 1 102.5500n 0 105.0000n 0 105.0500n 0 107.5000n 0 107.5500n 0 110.0000n 0 110.0500n 1 112.5000n 1 112.5500n 0 115.0000n 0 115.0500n 0 117.5000n 0 117.5500n 0 120.0000n 0 120.0500n 1 122.5000n 1 122.5500n 0 125.0000n 0 125.0500n 0 127.5000n 0 127.5500n 0 130.0000n 0 130.0500n 1 132.5000n 1 132.5500n 0 135.0000n 0 135.0500n 0 137.5000n 0 137.5500n 0 140.0000n 0 140.0500n 1 142.5000n 1 142.5500n 0 145.0000n 0 145.0500n 0 147.5000n 0 147.5500n 0 150.0000n 0 150.0500n 1 152.5000n 1 152.5500n 0 155.0000n 0 155.0500n 0 157.5000n 0 157.5500n 0 160.0000n 0 160.0500n 1 162.5000n 1 162.5500n 0 165.0000n 0 165.0500n 0 167.5000n 0 167.5500n 0 170.0000n 0 170.0500n 1 172.5000n 1 172.5500n 0 175.0000n 0 175.0500n 0 177.5000n 0 177.5500n 0 180.0000n 0 180.0500n 1 182.5000n 1 182.5500n 0 185.0000n 0 185.0500n 0 187.5000n 0 187.5500n 0 190.0000n 0 190.0500n 1 192.5000n 1 192.5500n 0 195.0000n 0 195.0500n 0 197.5000n 0 197.5500n 0 200.0000n 0 200.0500n 1 202.5000n 1 202.5500n 0 205.0000n 0 205.0500n 0 207.5000n 0 207.5500n 0 210.0000n 0 210.0500n 1 212.5000n 1 212.5500n 0)
vupd_pm upd_pm 0 pwl(0.0000n 0 11.1000n 0 11.1100n 0.032 11.1900n 0.032 11.2000n 0 16.1000n 0 16.1100n 0.016 16.1900n 0.016 16.2000n 0 21.1000n 0 21.1100n 0.008 21.1900n 0.008 21.2000n 0 26.1000n 0 26.1100n 0.004 26.1900n 0.004 26.2000n 0 31.1000n 0 31.1100n 0.002 31.1900n 0.002 31.2000n 0 36.1000n 0 36.1100n 0.001 36.1900n 0.001 36.2000n 0 41.1000n 0 41.1100n 0.0005 41.1900n 0.0005 41.2000n 0 46.1000n 0 46.1100n 0.00025 46.1900n 0.00025 46.2000n 0 51.1000n 0 51.1100n 0.000125 51.1900n 0.000125 51.2000n 0 103.6000n 0 103.6100n 0.00025 103.6900n 0.00025 103.7000n 0 113.6000n 0 113.6100n 0.00025 113.6900n 0.00025 113.7000n 0 123.6000n 0 123.6100n 0.00025 123.6900n 0.00025 123.7000n 0 133.6000n 0 133.6100n 0.00025 133.6900n 0.00025 133.7000n 0 143.6000n 0 143.6100n 0.00025 143.6900n 0.00025 143.7000n 0 153.6000n 0 153.6100n 0.00025 153.6900n 0.00025 153.7000n 0 163.6000n 0 163.6100n 0.00025 163.6900n 0.00025 163.7000n 0 173.6000n 0 173.6100n 0.00025 173.6900n 0.00025 173.7000n 0 183.6000n 0 183.6100n 0.00025 183.6900n 0.00025 183.7000n 0 193.6000n 0 193.6100n 0.00025 193.6900n 0.00025 193.7000n 0 203.6000n 0 203.6100n 0.00025 203.6900n 0.00025 203.7000n 0)
vofs_pm ofs_pm 0 pwl(0.0000n 0 51.1000n 0 51.1100n -0.001 51.1900n -0.001 51.2000n 0)
cacc_pm acc_pm 0 1p
racc_pm acc_pm 0 1e15
bacc_pm 0 acc_pm i=0.0111111*(v(ofs_pm)-v(upd_pm)*tanh(50*(v(y)-0.5*v(vdd))))
vsel_np sel_np 0 pwl(0.0000n 0 2.5000n 0 2.5500n 0 5.0000n 0 5.0500n 0 7.5000n 0 7.5500n 0 10.0000n 0 10.0500n 0 12.5000n 0 12.5500n 0 15.0000n 0 15.0500n 0 17.5000n 0 17.5500n 0 20.0000n 0 20.0500n 0 22.5000n 0 22.5500n 0 25.0000n 0 25.0500n 0 27.5000n 0 27.5500n 0 30.0000n 0 30.0500n 0 32.5000n 0 32.5500n 0 35.0000n 0 35.0500n 0 37.5000n 0 37.5500n 0 40.0000n 0 40.0500n 0 42.5000n 0 42.5500n 0 45.0000n 0 45.0500n 0 47.5000n 0 47.5500n 0 50.0000n 0 50.0500n 1 52.5000n 1 52.5500n 0 55.0000n 0 55.0500n 1 57.5000n 1 57.5500n 0 60.0000n 0 60.0500n 1 62.5000n 1 62.5500n 0 65.0000n 0 65.0500n 1 67.5000n 1 67.5500n 0 70.0000n 0 70.0500n 1 72.5000n 1 72.5500n 0 75.0000n 0 75.0500n 1 77.5000n 1 77.5500n 0 80.0000n 0 80.0500n 1 82.5000n 1 82.5500n 0 85.0000n 0 85.0500n 1 87.5000n 1 87.5500n 0 90.0000n 0 90.0500n 1 92.5000n 1 92.5500n 0 95.0000n 0 95.0500n 0 97.5000n 0 97.5500n 1 100.0000n 1 100.0500n 0 102.5000n 0 102.5500n 0 105.0000n 0 105.0500n 0 107.5000n 0 107.5500n 1 110.0000n 1 110.0500n 0 112.5000n 0 112.5500n 0 115.0000n 0 115.0500n 0 117.5000n 0 117.5500n 1 120.0000n 1 120.0500n 0 122.5000n 0 122.5500n 0 125.0000n 0 125.0500n 0 127.5000n 0 127.5500n 1 130.0000n 1 130.0500n 0 132.5000n 0 132.5500n 0 135.0000n 0 135.0500n 0 137.5000n 0 137.5500n 1 140.0000n 1 140.0500n 0 142.5000n 0 142.5500n 0 145.0000n 0 145.0500n 0 147.5000n 0 147.5500n 1 150.0000n 1 150.0500n 0 152.5000n 0 152.5500n 0 155.0000n 0 155.0500n 0 157.5000n 0 157.5500n 1 160.0000n 1 160.0500n 0 162.5000n 0 162.5500n 0 165.0000n 0 165.0500n 0 167.5000n 0 167.5500n 1 170.0000n 1 170.0500n 0 172.5000n 0 172.5500n 0 175.0000n 0 175.0500n 0 177.5000n 0 177.5500n 1 180.0000n 1 180.0500n 0 182.5000n 0 182.5500n 0 185.0000n 0 185.0500n 0 187.5000n 0 187.5500n 1 190.0000n 1 190.0500n 0 192.5000n 0 192.5500n 0 195.0000n 0 195.0500n 0 197.5000n 0 197.5500n 1 200.0000n 1 200.0500n 0 202.5000n 0 202.5500n 0 205.0000n 0 205.0500n 0 207.5000n 0 207.5500n 1 210.0000n 1 210.0500n 0 212.5000n 0 212.5500n 0)
vupd_np upd_np 0 pwl(0.0000n 0 53.6000n 0 53.6100n 0.032 53.6900n 0.032 53.7000n 0 58.6000n 0 58.6100n 0.016 58.6900n 0.016 58.7000n 0 63.6000n 0 63.6100n 0.008 63.6900n 0.008 63.7000n 0 68.6000n 0 68.6100n 0.004 68.6900n 0.004 68.7000n 0 73.6000n 0 73.6100n 0.002 73.6900n 0.002 73.7000n 0 78.6000n 0 78.6100n 0.001 78.6900n 0.001 78.7000n 0 83.6000n 0 83.6100n 0.0005 83.6900n 0.0005 83.7000n 0 88.6000n 0 88.6100n 0.00025 88.6900n 0.00025 88.7000n 0 93.6000n 0 93.6100n 0.000125 93.6900n 0.000125 93.7000n 0 101.1000n 0 101.1100n 0.00025 101.1900n 0.00025 101.2000n 0 111.1000n 0 111.1100n 0.00025 111.1900n 0.00025 111.2000n 0 121.1000n 0 121.1100n 0.00025 121.1900n 0.00025 121.2000n 0 131.1000n 0 131.1100n 0.00025 131.1900n 0.00025 131.2000n 0 141.1000n 0 141.1100n 0.00025 141.1900n 0.00025 141.2000n 0 151.1000n 0 151.1100n 0.00025 151.1900n 0.00025 151.2000n 0 161.1000n 0 161.1100n 0.00025 161.1900n 0.00025 161.2000n 0 171.1000n 0 171.1100n 0.00025 171.1900n 0.00025 171.2000n 0 181.1000n 0 181.1100n 0.00025 181.1900n 0.00025 181.2000n 0 191.1000n 0 191.1100n 0.00025 191.1900n 0.00025 191.2000n 0 201.1000n 0 201.1100n 0.00025 201.1900n 0.00025 201.2000n 0)
vofs_np ofs_np 0 pwl(0.0000n 0 93.6000n 0 93.6100n -0.001 93.6900n -0.001 93.7000n 0)
cacc_np acc_np 0 1p
racc_np acc_np 0 1e15
bacc_np 0 acc_np i=0.0111111*(v(ofs_np)-v(upd_np)*tanh(50*(v(y)-0.5*v(vdd))))
vsel_nm sel_nm 0 pwl(0.0000n 0 2.5000n 0 2.5500n 0 5.0000n 0 5.0500n 0 7.5000n 0 7.5500n 0 10.0000n 0 10.0500n 0 12.5000n 0 12.5500n 0 15.0000n 0 15.0500n 0 17.5000n 0 17.5500n 0 20.0000n 0 20.0500n 0 22.5000n 0 22.5500n 0 25.0000n 0 25.0500n 0 27.5000n 0 27.5500n 0 30.0000n 0 30.0500n 0 32.5000n 0 32.5500n 0 35.0000n 0 35.0500n 0 37.5000n 0 37.5500n 0 40.0000n 0 40.0500n 0 42.5000n 0 42.5500n 0 45.0000n 0 45.0500n 0 47.5000n 0 47.5500n 0 50.0000n 0 50.0500n 0 52.5000n 0 52.5500n 1 55.0000n 1 55.0500n 0 57.5000n 0 57.5500n 1 60.0000n 1 60.0500n 0 62.5000n 0 62.5500n 1 65.0000n 1 65.0500n 0 67.5000n 0 67.5500n 1 70.0000n 1 70.0500n 0 72.5000n 0 72.5500n 1 75.0000n 1 75.0500n 0 77.5000n 0 77.5500n 1 80.0000n 1 80.0500n 0 82.5000n 0 82.5500n 1 85.0000n 1 85.0500n 0 87.5000n 0 87.5500n 1 90.0000n 1 90.0500n 0 92.5000n 0 92.5500n 1 95.0000n 1 95.0500n 0 97.5000n 0 97.5500n 0 100.0000n 0 100.0500n 0 102.5000n 0 102.5500n 1 105.0000n 1 105.0500n 0 107.5000n 0 107.5500n 0 110.0000n 0 110.0500n 0 112.5000n 0 112.5500n 1 115.0000n 1 115.0500n 0 117.5000n 0 117.5500n 0 120.0000n 0 120.0500n 0 122.5000n 0 122.5500n 1 125.0000n 1 125.0500n 0 127.5000n 0 127.5500n 0 130.0000n 0 130.0500n 0 132.5000n 0 132.5500n 1 135.0000n 1 135.0500n 0 137.5000n 0 137.5500n 0 140.0000n 0 140.0500n 0 142.5000n 0 142.5500n 1 145.0000n 1 145.0500n 0 147.5000n 0 147.5500n 0 150.0000n 0 150.0500n 0 152.5000n 0 152.5500n 1 155.0000n 1 155.0500n 0 157.5000n 0 157.5500n 0 160.0000n 0 160.0500n 0 162.5000n 0 162.5500n 1 165.0000n 1 165.0500n 0 167.5000n 0 167.5500n 0 170.0000n 0 170.0500n 0 172.5000n 0 172.5500n 1 175.0000n 1 175.0500n 0 177.5000n 0 177.5500n 0 180.0000n 0 180.0500n 0 182.5000n 0 182.5500n 1 185.0000n 1 185.0500n 0 187.5000n 0 187.5500n 0 190.0000n 0 190.0500n 0 192.5000n 0 192.5500n 1 195.0000n 1 195.0500n 0 197.5000n 0 197.5500n 0 200.0000n 0 200.0500n 0 202.5000n 0 202.5500n 1 205.0000n 1 205.0500n 0 207.5000n 0 207.5500n 0 210.0000n 0 210.0500n 0 212.5000n 0 212.5500n 1)
vupd_nm upd_nm 0 pwl(0.0000n 0 56.1000n 0 56.1100n 0.032 56.1900n 0.032 56.2000n 0 61.1000n 0 61.1100n 0.016 61.1900n 0.016 61.2000n 0 66.1000n 0 66.1100n 0.008 66.1900n 0.008 66.2000n 0 71.1000n 0 71.1100n 0.004 71.1900n 0.004 71.2000n 0 76.1000n 0 76.1100n 0.002 76.1900n 0.002 76.2000n 0 81.1000n 0 81.1100n 0.001 81.1900n 0.001 81.2000n 0 86.1000n 0 86.1100n 0.0005 86.1900n 0.0005 86.2000n 0 91.1000n 0 91.1100n 0.00025 91.1900n 0.00025 91.2000n 0 96.1000n 0 96.1100n 0.000125 96.1900n 0.000125 96.2000n 0 106.1000n 0 106.1100n 0.00025 106.1900n 0.00025 106.2000n 0 116.1000n 0 116.1100n 0.00025 116.1900n 0.00025 116.2000n 0 126.1000n 0 126.1100n 0.00025 126.1900n 0.00025 126.2000n 0 136.1000n 0 136.1100n 0.00025 136.1900n 0.00025 136.2000n 0 146.1000n 0 146.1100n 0.00025 146.1900n 0.00025 146.2000n 0 156.1000n 0 156.1100n 0.00025 156.1900n 0.00025 156.2000n 0 166.1000n 0 166.1100n 0.00025 166.1900n 0.00025 166.2000n 0 176.1000n 0 176.1100n 0.00025 176.1900n 0.00025 176.2000n 0 186.1000n 0 186.1100n 0.00025 186.1900n 0.00025 186.2000n 0 196.1000n 0 196.1100n 0.00025 196.1900n 0.00025 196.2000n 0 206.1000n 0 206.1100n 0.00025 206.1900n 0.00025 206.2000n 0)
vofs_nm ofs_nm 0 pwl(0.0000n 0 96.1000n 0 96.1100n -0.001 96.1900n -0.001 96.2000n 0)
cacc_nm acc_nm 0 1p
racc_nm acc_nm 0 1e15
bacc_nm 0 acc_nm i=0.0111111*(v(ofs_nm)-v(upd_nm)*tanh(50*(v(y)-0.5*v(vdd))))

* input around the tap difference, common mode 1 mV above or below vmid
vthr thr 0 dc 0
vcm cm 0 pwl(0.0000n 1 2.5000n 1 2.5500n 1 5.0000n 1 5.0500n 1 7.5000n 1 7.5500n -1 10.0000n -1 10.0500n 1 12.5000n 1 12.5500n -1 15.0000n -1 15.0500n 1 17.5000n 1 17.5500n -1 20.0000n -1 20.0500n 1 22.5000n 1 22.5500n -1 25.0000n -1 25.0500n 1 27.5000n 1 27.5500n -1 30.0000n -1 30.0500n 1 32.5000n 1 32.5500n -1 35.0000n -1 35.0500n 1 37.5000n 1 37.5500n -1 40.0000n -1 40.0500n 1 42.5000n 1 42.5500n -1 45.0000n -1 45.0500n 1 47.5000n 1 47.5500n -1 50.0000n -1 50.0500n 1 52.5000n 1 52.5500n -1 55.0000n -1 55.0500n 1 57.5000n 1 57.5500n -1 60.0000n -1 60.0500n 1 62.5000n 1 62.5500n -1 65.0000n -1 65.0500n 1 67.5000n 1 67.5500n -1 70.0000n -1 70.0500n 1 72.5000n 1 72.5500n -1 75.0000n -1 75.0500n 1 77.5000n 1 77.5500n -1 80.0000n -1 80.0500n 1 82.5000n 1 82.5500n -1 85.0000n -1 85.0500n 1 87.5000n 1 87.5500n -1 90.0000n -1 90.0500n 1 92.5000n 1 92.5500n -1 95.0000n -1 95.0500n 1 97.5000n 1 97.5500n 1 100.0000n 1 100.0500n -1 102.5000n -1 102.5500n -1 105.0000n -1 105.0500n 1 107.5000n 1 107.5500n 1 110.0000n 1 110.0500n -1 112.5000n -1 112.5500n -1 115.0000n -1 115.0500n 1 117.5000n 1 117.5500n 1 120.0000n 1 120.0500n -1 122.5000n -1 122.5500n -1 125.0000n -1 125.0500n 1 127.5000n 1 127.5500n 1 130.0000n 1 130.0500n -1 132.5000n -1 132.5500n -1 135.0000n -1 135.0500n 1 137.5000n 1 137.5500n 1 140.0000n 1 140.0500n -1 142.5000n -1 142.5500n -1 145.0000n -1 145.0500n 1 147.5000n 1 147.5500n 1 150.0000n 1 150.0500n -1 152.5000n -1 152.5500n -1 155.0000n -1 155.0500n 1 157.5000n 1 157.5500n 1 160.0000n 1 160.0500n -1 162.5000n -1 162.5500n -1 165.0000n -1 165.0500n 1 167.5000n 1 167.5500n 1 170.0000n 1 170.0500n -1 172.5000n -1 172.5500n -1 175.0000n -1 175.0500n 1 177.5000n 1 177.5500n 1 180.0000n 1 180.0500n -1 182.5000n -1 182.5500n -1 185.0000n -1 185.0500n 1 187.5000n 1 187.5500n 1 190.0000n 1 190.0500n -1 192.5000n -1 192.5500n -1 195.0000n -1 195.0500n 1 197.5000n 1 197.5500n 1 200.0000n 1 200.0500n -1 202.5000n -1 202.5500n -1 205.0000n -1 205.0500n 1 207.5000n 1 207.5500n 1 210.0000n 1 210.0500n -1 212.5000n -1 212.5500n -1)
bdiff diff 0 v=v(thr)+v(sel_pp)*v(acc_pp)+v(sel_pm)*v(acc_pm)+v(sel_np)*v(acc_np)+v(sel_nm)*v(acc_nm)
binp vinp_src 0 v=0.8+0.001*v(cm)+v(diff)/2
binn vinn_src 0 v=0.8+0.001*v(cm)-v(diff)/2
rsrcp vinp_src vinp 300
rsrcn vinn_src vinn 300
cinp vinp 0 200f
cinn vinn 0 200f

* tail bias: the bench's current into a diode of the tails' size
ibias vdd bias dc 10u
xbias bias bias vss vss sg13_lv_nmos w=8u l=1u ng=4
xdut vinp vinn tapp tapn clk ri bias rq y vdd vss flash_slice
cy y 0 5f

.control
set num_threads=1
* the tap difference with the clock stopped
op
let threshold = v(tapp) - v(tapn)
alter vthr dc = threshold
echo bench tap difference $&threshold V
tran 10p 216.3500n 0 50p
wrdata threshold.txt v(clk) v(y) v(vdd) v(diff) v(thr)
.endc
.end
