# Made-up excerpt in the form of the maximal deck, with no number in the M2.c1 message.
-> do
    Via1.ext_enclosed(Metal2, 0.05.um)
end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = five")
