* parameters_res_nom
