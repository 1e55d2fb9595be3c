* ----------------------------------------------------------------------------
* balance_case.spice    Coupling capacitors for the balance tests
* ----------------------------------------------------------------------------

* A and B are a mirror pair, as are P and Q. A to P matches B to Q, A to N1
* exceeds B to N1 by 2 fF and A to N2 falls 1 fF short of B to N2.
.subckt balance_case A B P Q N1 N2
C0 A P 5f
C1 B Q 5e-15
C2 A N1 3f
C3 B N1 1f
C4 A N2 1f
C5 b n2 2f
C6 A B 0.5f
C7 P Q 4f
.ends balance_case
