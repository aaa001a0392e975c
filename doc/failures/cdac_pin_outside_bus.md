# Bottom-plate pin wider than its bus

The first drawing of the array failed the kit's DRC on Pin.f_M3 at 28 places. Every bottom-plate pin was a 0.5 um square drawn on the middle of its Metal3 bus, but the bus of c0 (and of others with a single Metal4 track) is only 0.4 um long, so the pin stuck out of the metal. The pins are now 0.4 um long, which every bus covers, and DRC is clean.
