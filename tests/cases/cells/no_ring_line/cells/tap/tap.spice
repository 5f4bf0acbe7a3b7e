# tap
