* The cells of bench leak