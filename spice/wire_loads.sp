* estimated wire loads between the blocks of aegsampler, for the benches that
* simulate the blocks one by one; a drawn top carries its own wires instead
cwtp xdut.tp 0 5f
cwtn xdut.tn 0 5f
cwbp xdut.bp 0 6f
cwbn xdut.bn 0 6f
cwhp xdut.hp 0 5f
cwhn xdut.hn 0 5f
cwckt xdut.ckt 0 12f
cwckh xdut.ckh 0 12f
cwop outp 0 8f
cwon outn 0 8f
