# Divider: operating point and edge count after the detector was resized

After the detector was resized for its voltage rating, the divider bench at tt (schematic) failed its operating point in the case at 5.0 GHz with N = 31, every gmin and source step failing, while the same bench had run on the previous detector. The detector is only fb's load in this bench, but its TSPC registers have no DC state, like the counters', so its supply now ramps after the operating point with theirs. With that, the run reached its end, but the bench's edge counter stopped it after two fb edges: fb was still high from its power-up pulse when the count was enabled at 1.6 ns, and the AND of fb and the enable counted the enable's own edge. The count is now armed by a flip-flop on the first fb rising edge after the enable, and the bench at tt gives count_error 0 and mc_margin_ps 401.
