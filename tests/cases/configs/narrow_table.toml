# Table refinement capped below the 14 lines of the starting grid, which every study refuses
[table]
max_lines = 13
