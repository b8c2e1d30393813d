# Rule loading of a test deck, written the way the kit deck loads its rule files
def get_drc_values(logger)
  script_dir = File.expand_path(File.dirname(__FILE__))
  $drc_json_default = $drc_json_default || File.expand_path(File.join(script_dir, 'rule_decks/sg13g2_tech_default.json'))
  $drc_json = $drc_json || File.expand_path(File.join(script_dir, '../../python/sg13g2_pycell_lib/sg13g2_tech_mod.json'))
  tech_rules = JSON.parse(File.read($drc_json))['drc_rules']
  default_rules = JSON.parse(File.read($drc_json_default))['drc_rules']
  merged_rules
end
