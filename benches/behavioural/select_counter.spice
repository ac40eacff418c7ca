* Behavioural stand-in for design runs only: injection never selected
.subckt select_counter VDD VSS FB A INJ_EN N6 BYPASS SEL SELB
rsel SEL VSS 1k
rselb SELB VDD 1k
.ends select_counter
