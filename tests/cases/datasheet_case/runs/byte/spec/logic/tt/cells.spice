* The cells of bench logic
