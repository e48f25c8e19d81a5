* wurc leak: the leak device biased at the net's DC level, 1 V AC on the bias source
vbias n 0 dc {level} ac 1
xleak n @GROUNDS@ @DEVICE@ w={leak_w} l={leak_l}
