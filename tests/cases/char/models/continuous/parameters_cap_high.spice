* parameters_cap_high
