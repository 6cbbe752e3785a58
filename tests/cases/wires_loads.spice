* estimated wire loads of the synthetic top
cwtp xdut.tp 0 5f
cwtn xdut.tn 0 5f
cwop outp 0 2f
