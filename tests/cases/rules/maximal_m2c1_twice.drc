# Made-up excerpt in the form of the maximal deck, with M2.c1 checked twice.
-> do
    Via1.ext_enclosed(Metal2, 0.05.um)
end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = 0.05")
-> do
    Via1.ext_enclosed(Metal2, 0.06.um)
end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = 0.06")
