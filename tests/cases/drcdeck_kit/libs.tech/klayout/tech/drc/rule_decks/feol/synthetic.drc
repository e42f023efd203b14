# frozen_string_literal: true

if TABLES.include?('synthetic') || FEOL
  # Rule Syn.a: Min. synthetic width
  syn_a_value = drc_rules['Syn_a'].to_f
  syn_a_l = activ_drw.width(syn_a_value.um, euclidian)
  syn_a_l.output('Syn.a', "Syn.a: Min. synthetic width: #{syn_a_value} um")

  # Rule Syn.c: Min. synthetic space
  syn_c_value = drc_rules['Syn_c'].to_f
  syn_c_l = activ_drw.space(syn_c_value.um, euclidian)
  syn_c_l.output("Syn.c",
                 "Syn.c: Min. synthetic space: #{syn_c_value} um")

  # Rule Syn.n: synthetic shapes are not allowed
  syn_n_l = activ_drw.and(gatpoly_drw)
  syn_n_l.output('Syn.n', 'Syn.n: synthetic shapes are not allowed')

  # syn_z_l.output('Syn.z', 'Syn.z: commented out')
end
