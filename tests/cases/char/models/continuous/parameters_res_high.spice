* parameters_res_high
