# frozen_string_literal: true

-> do
    Activ.ext_space(0.25.um)
end.().output("Syn.m", "Min. synthetic extension = 0.25")
-> do
    Activ.ext_and(GatPoly)
end.().output("Syn.n", "Synthetic shapes are not allowed")
