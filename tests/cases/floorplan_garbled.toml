# a slice floorplan whose chain list is never closed
[buses]
vss = [4, 5]
vdd = [27, 28]

[[row]]
kind = "n"
chains = [
  "-16: tap",
  "-14: q nand_q_na latch_q nand_q_nb vss",

[[row]]
kind = "p"
chains = ["-16: tap"]
