* wire loads between the blocks of aegsampler_pair, estimated until the pair is drawn, all
* to ground: each channel's b, h and output nets as drawn in the single macro; the tia's
* outputs and the clock lines run to both channels, so they carry twice the single macro's
* drawn wire and 5 fF more for the crossing to the second channel
cwtp xdut.tp 0 10.4f
cwtn xdut.tn 0 10.4f
cwbpa xdut.bpa 0 12.3f
cwbna xdut.bna 0 12.9f
cwhpa xdut.hpa 0 23.8f
cwhna xdut.hna 0 23.9f
cwbpb xdut.bpb 0 12.3f
cwbnb xdut.bnb 0 12.9f
cwhpb xdut.hpb 0 23.8f
cwhnb xdut.hnb 0 23.9f
cwckt xdut.ckt 0 20.6f
cwckh xdut.ckh 0 19.8f
cwopa outp_a 0 7.4f
cwona outn_a 0 7.4f
cwopb outp_b 0 7.4f
cwonb outn_b 0 7.4f
