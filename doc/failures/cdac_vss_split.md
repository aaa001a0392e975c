# Two dummy frames, two vss nets

The first extraction of the array stopped before the match: the port vss was open, because each bank's dummy frame carried its own vss label and nothing joined the two frames. Labels of the same name are not a connection. The two Metal5 frames are now joined by a Metal5 strap across the gap between the banks, and LVS matches.
