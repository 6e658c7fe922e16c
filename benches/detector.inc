* detector model: 2 pF photomultiplier with its dark leakage, behind a 0.3 pF pad
.subckt detector pad
cdet pad 0 2p
cpad pad 0 0.3p
idark 0 pad {idark}
.ends detector
