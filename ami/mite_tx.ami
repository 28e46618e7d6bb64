(mite_tx

    (Description "MITE transmitter slice, 16 GBd NRZ, two-tap de-emphasis by steering tail units to the post tap")

    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.0"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True))
        (Max_Init_Aggressors (Usage Info) (Type Integer) (Value 0))
        (Ignore_Bits (Usage Info) (Type Integer) (Value 0))
    )

    (Model_Specific
        (deemph (Usage In) (Type Integer) (Range 12 0 20) (Default 12)
            (Description "Tail units of 64 on the post tap: c0 = (64 - deemph) / 64, c1 = -deemph / 64"))
    )
)
